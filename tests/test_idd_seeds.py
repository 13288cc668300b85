import pytest

from benches import idd_seeds_post, idd_seeds_table

NETLIST = """* two cores
.subckt lna_core_half vdd vss rfin ls ld rfout en fast vbn
X16 vss vbn vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.05 nf=2
X0 mid g1 ls vss sky130_fd_pr__nfet_01v8
+ l=0.15 w=80 nf=40
X34 vbn enb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
X31 g1 fast vbn vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=2
.ends lna_core_half
.subckt lna_core vdd vss rfin ls ld rfout en fast vbn
XM3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3.05 nf=2
XM1 mid g1 ls vss sky130_fd_pr__nfet_01v8 l=0.15 w=80 nf=40
.ends lna_core
"""

SHOW = """idd_ma = {idd}
vbn_v = 8.58e-01
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xcore_n.x0.msk m.xdut.xcore_p.x16.ms m.xdut.xcore_p.x0.msk
      model xdut.xcore_n.x0:nshor xdut.xcore_p.x16:nsho xdut.xcore_p.x0:nshor
        vth              0.741936              0.729249               0.74088
         id            0.00166300           9.32349e-05           0.00167664

 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xcore_n.x16.ms m.xdut.xlogic.xmstrob m.xdut.xlogic.xmstrob
      model xdut.xcore_n.x16:nsho xdut.xlogic.xmstrobe2 xdut.xlogic.xmstrobe2
        vth              0.762852              0.572973               0.70839
         id           6.75557e-05           1.08829e-09           1.09115e-09

"""


def write_listing(folder, idd="3.6417", extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(NETLIST)
    (folder / "run.log").write_text(SHOW.format(idd=idd) + extra)
    return folder


def test_core_devices_found_by_their_nets():
    assert idd_seeds_post.core_devices(NETLIST) == {"m3": ["x16"], "m1": ["x0"]}


def test_stack_is_one_mirror():
    netlist = NETLIST.replace("X16 vss vbn vbn vss", "X16 vbn vbn mid3 vss").replace(
        "X34 vbn enb vss vss", "X34 mid3 vbn vss vss")
    assert idd_seeds_post.core_devices(netlist)["m3"] == ["x16", "x34"]


def test_mirror_that_never_reaches_vss_fails():
    netlist = NETLIST.replace("X16 vss vbn vbn vss", "X16 mid3 vbn vbn vss")
    with pytest.raises(idd_seeds_post.ListingError, match="m3"):
        idd_seeds_post.core_devices(netlist)


def test_two_input_candidates_fail():
    netlist = NETLIST.replace("X34 vbn enb vss vss", "X34 vdd g1 ls vss")
    with pytest.raises(idd_seeds_post.ListingError, match="m1"):
        idd_seeds_post.core_devices(netlist)


def test_each_half_gets_its_own_devices(tmp_path):
    result = idd_seeds_post.measure(write_listing(tmp_path / "run"))
    assert result["m3_vth_p_v"] == pytest.approx(0.729249)
    assert result["m3_vth_n_v"] == pytest.approx(0.762852)
    assert result["m1_vth_p_v"] == pytest.approx(0.74088)
    assert result["m1_vth_n_v"] == pytest.approx(0.741936)
    assert result["m1_id_p_ma"] == pytest.approx(1.67664)
    assert result["m3_id_n_ma"] == pytest.approx(0.0675557)


def test_stack_threshold_is_the_mean(tmp_path):
    folder = write_listing(tmp_path / "run")
    (folder / "cells.spice").write_text(NETLIST.replace("X16 vss vbn vbn vss", "X16 vbn vbn mid3 vss").replace(
        "X0 mid g1 ls vss", "X0 mid3 vbn vss vss").replace("X34 vbn enb vss vss", "X17 mid g1 ls vss"))
    (folder / "run.log").write_text(SHOW.format(idd="3.6").replace("m.xdut.xcore_n.x0.msk", "m.xdut.xcore_n.x17.ms")
                                    .replace("m.xdut.xcore_p.x0.msk", "m.xdut.xcore_p.x17.ms")
                                    + SHOW.format(idd="3.6").replace("x16", "x99"))
    result = idd_seeds_post.measure(folder)
    assert result["m3_vth_p_v"] == pytest.approx((0.729249 + 0.74088) / 2)
    assert result["m1_vth_n_v"] == pytest.approx(0.741936)


def test_transient_operating_point_fails(tmp_path):
    folder = write_listing(tmp_path / "run", extra="Transient op started\n")
    with pytest.raises(idd_seeds_post.ListingError, match="transient"):
        idd_seeds_post.measure(folder)


def test_device_missing_from_the_listing_fails(tmp_path):
    folder = write_listing(tmp_path / "run")
    (folder / "run.log").write_text(SHOW.format(idd="3.6").replace("m.xdut.xcore_n.x16.ms", "m.xdut.xcore_n.x17.ms"))
    with pytest.raises(idd_seeds_post.ListingError, match="xcore_n.x16"):
        idd_seeds_post.measure(folder)


def test_name_longer_than_show_prints_fails():
    with pytest.raises(idd_seeds_post.ListingError, match="longer"):
        idd_seeds_post.device([], "x12345", "p")


NOMINAL = {"idd_ma": 3.6, "vbn_v": 0.858, "m3_vth_p_v": 0.749, "m3_vth_n_v": 0.749, "m1_vth_p_v": 0.7405,
           "m1_vth_n_v": 0.7405, "m3_id_p_ma": 0.08, "m3_id_n_ma": 0.08, "m1_id_p_ma": 1.74, "m1_id_n_ma": 1.74}


def write_run(folder, seed, idd, m3_p=0.749, m3_n=0.749):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
    (folder / "run.log").write_text(f"idd_ma = {idd}\nvbn_v = 0.86\n")
    values = dict(NOMINAL, m3_vth_p_v=m3_p, m3_vth_n_v=m3_n)
    (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()
                                             if name not in ("idd_ma", "vbn_v")))


@pytest.fixture
def folder(tmp_path):
    nominal = tmp_path / "nominal" / "spec"
    (nominal / "idd_nominal" / "tt").mkdir(parents=True)
    (nominal / "idd_nominal" / "tt" / "run.sp").write_text("* run at tt\n")
    (nominal / "idd_nominal" / "tt" / "run.log").write_text("idd_ma = 3.6\nvbn_v = 0.858\n")
    (nominal / "idd_nominal" / "tt" / "post.log").write_text(
        "".join(f"{name} = {value}\n" for name, value in NOMINAL.items() if name not in ("idd_ma", "vbn_v")))
    (nominal / "cal_diff" / "tt").mkdir(parents=True)
    (nominal / "cal_diff" / "tt" / "post.log").write_text("idd_done_ma = 3.65\n")
    currents = {1: 3.5, 2: 3.9, 10001: 3.7, 10002: 3.6}
    for seed, idd in currents.items():
        write_run(tmp_path / f"batch_{seed // 10000}" / "spec" / "idd_seeds" / f"tt_sample_{seed}", seed, idd,
                  m3_p=0.749 + (idd - 3.6) / 100)
    return tmp_path


def test_tone_share_and_rows(folder):
    nominal, tone, rows = idd_seeds_table.collect(folder, 2)
    assert tone == pytest.approx(0.05)
    assert sorted(rows) == [1, 2, 10001, 10002]
    assert rows[2]["idd_ma"] == 3.9


def test_statistics_known_answer():
    assert idd_seeds_table.statistics([1.0, 2.0, 3.0, 4.0]) == pytest.approx((2.5, 1.2909944))


def test_summary_bound_and_highest_first(folder):
    nominal, tone, rows = idd_seeds_table.collect(folder, 2)
    text = idd_seeds_table.summary(nominal, tone, rows, 0.151, "schematic")
    # currents after done 3.55, 3.95, 3.75, 3.65: mean 3.725, sigma 0.17078
    assert "| supply current after done (mA) | 3.6500 | 3.7250 | 0.1708 |" in text
    assert "Mean plus 4 sigma is 4.408 mA" in text
    assert "4.559 mA" in text
    highest = [line.split("|")[1].strip() for line in text.splitlines() if line.startswith("| ") and "| +" in line]
    assert highest == ["2", "10001", "10002", "1"]
    assert "| 2 | 0 | 3.9500 | +2.00 | +3.00 | +0.00 |" in text


def test_missing_batch_fails(folder):
    with pytest.raises(idd_seeds_table.SeedError, match="batch_2"):
        idd_seeds_table.collect(folder, 3)


def test_seed_other_than_its_folder_fails(folder):
    (folder / "batch_1" / "spec" / "idd_seeds" / "tt_sample_10002" / "run.sp").write_text(".option seed=7\n")
    with pytest.raises(idd_seeds_table.SeedError, match="seed 7"):
        idd_seeds_table.collect(folder, 2)


def test_unfinished_post_fails(folder):
    (folder / "batch_0" / "spec" / "idd_seeds" / "tt_sample_2" / "post.log").write_text("m3_vth_p_v = 0.75\n")
    with pytest.raises(idd_seeds_table.SeedError, match="m1_vth_p_v"):
        idd_seeds_table.collect(folder, 2)


def test_confirmation_beside_its_estimate(folder):
    run = folder / "confirm_0" / "spec" / "cal_diff_seeds" / "tt_sample_2"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(".option seed=2\n")
    (run / "post.log").write_text("idd_done_ma = 3.9612\n")
    nominal, tone, rows = idd_seeds_table.collect(folder, 2)
    text = idd_seeds_table.summary(nominal, tone, rows, 0.151, "schematic", idd_seeds_table.confirmations(folder))
    assert "| 2 | 3.9500 | 3.9612 | +0.0112 |" in text
