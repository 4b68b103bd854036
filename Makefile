PYTHON ?= python3
CONFIGS := signoff/saddle_tank.toml

.PHONY: lo test pytest signoff crossings

# main job: top bench at tt, lo figures
lo:
	signoff sim signoff/saddle_tank.toml top --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

# once, outside ci: each block's shortest bench where the specification's ranges cross
CROSS_BENCHES := rail startup bias_start detector buffer comparator amplitude core_tune
CROSS_CORNERS := ss_bcs ff_wcs ff_hot_low_vdd

crossings:
	mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo "== $$b $$c"; signoff sim crossings/crossings.toml $$b --corner $$c --samples 0; \
	done; done 2>&1 | tee build/crossings/crossings.log
