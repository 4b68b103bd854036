PYTHON ?= python3
CONFIGS := signoff/saddle_tank.toml

.PHONY: lo test pytest signoff

# main job: top bench at tt, lo figures
lo:
	signoff sim signoff/saddle_tank.toml top --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done
