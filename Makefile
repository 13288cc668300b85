# vio-tuned-rfid-lna
CONFIG := signoff/rfid_lna.toml
PYTHON ?= python3
STAMP := build/.python-deps

.PHONY: all cal rf samplers logic logic-check test meas clean

all: cal

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

logic:
	$(MAKE) -C logic

logic-check:
	$(MAKE) -C logic check

# whole circuit at typical
cal: $(STAMP) logic
	signoff sim $(CONFIG) cal --corner tt --samples 0

rf: $(STAMP)
	signoff sim $(CONFIG) rf --corner tt

samplers:
	@set -e; corner=$(or $(CORNER),tt); seed=$(SEED); run=build/samplers; \
	case $$corner in \
	  tt) section=tt; vdd=1.8; temp=27 ;; \
	  ss_cold) section=ss; vdd=1.7; temp=-40 ;; \
	  ff_hot) section=ff; vdd=1.9; temp=85 ;; \
	  *) echo "samplers: unknown corner $$corner" >&2; exit 1 ;; \
	esac; \
	if [ -n "$$seed" ]; then section=$${section}_mm; fi; \
	if [ "$$corner" != tt ] || [ -n "$$seed" ]; then run=build/samplers/$$corner$${seed:+_seed$$seed}; fi; \
	mkdir -p $$run; \
	printf 'set ngbehavior=hsa\n' > $$run/.spiceinit; \
	if [ -n "$$seed" ]; then printf 'set no_droop\n' >> $$run/.spiceinit; fi; \
	{ printf '.lib $$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice %s\n' $$section; \
	  printf '.temp %s\n.param vdd=%s\n' $$temp $$vdd; \
	  if [ -n "$$seed" ]; then printf '.option seed=%s\n' $$seed; fi; } > $$run/corner.spice; \
	cd $$run; \
	ngspice -b $(CURDIR)/benches/samplers.sp > samplers.log 2>&1 || { tail -20 samplers.log; exit 1; }; \
	ngspice -b $(CURDIR)/benches/comparator_noise.sp > comparator_noise.log 2>&1 || { tail -20 comparator_noise.log; exit 1; }; \
	$(PYTHON) $(CURDIR)/benches/samplers_post.py $${seed:+--no-droop} samplers.log comparator_noise.log

meas: $(STAMP)
	$(PYTHON) -m pytest -q tests

test: $(STAMP) logic
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C logic check
	signoff run $(CONFIG)

clean:
	rm -rf build
