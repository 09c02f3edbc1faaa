CONFIG := signoff/kanfold.toml
CORNERS := tt slow fast
COST_FROM := build/signoff/kanfold.sim.staircase
CROSSED := benches/crossed_corners.toml
CROSSINGS := slow_hot slow_cold_rc_low fast_hot_low_vdd fast_cold fast_rc_high sf_cold fs_cold
BLOCK_BENCHES := sampler_block arbiter_block fold_group trim_bank
CROSSED_JOBS := 2

.PHONY: all typical corners crossed crossed-staircase sine linearity timing blocks fold-group bank cal cost unit test signoff clean

all: unit

typical:
	signoff sim $(CONFIG) staircase --corner tt

corners:
	for corner in $(CORNERS); do signoff sim $(CONFIG) staircase --corner $$corner || exit 1; done

# outside CI: each block's shortest bench at every crossing of benches/crossed_corners.toml
# (make -k -j7 crossed), then the whole converter with its sine part at one crossing (CROSSING=name)
crossed: $(CROSSINGS:%=crossed-%)

crossed-%:
	signoff sim $(CROSSED) $(BLOCK_BENCHES) -j $(CROSSED_JOBS) --corner $* --out build/crossed/$*

crossed-staircase:
	test -n "$(CROSSING)"
	KANFOLD_SINE=1 signoff sim $(CROSSED) staircase --corner $(CROSSING) --samples 0 --out build/crossed/staircase-$(CROSSING)

sine:
	for corner in $(CORNERS); do \
	  KANFOLD_SINE=1 signoff sim $(CONFIG) staircase --corner $$corner --samples 0 --out build/sine/$$corner || exit 1; \
	done
	python3 doc/plots/sine_spectrum.py build/sine/tt/spec/staircase/tt/sine_250.txt --run "make sine, tt"

linearity:
	for corner in $(CORNERS); do signoff sim $(CONFIG) linearity --corner $$corner || exit 1; done

timing:
	signoff sim $(CONFIG) timing --corner slow

blocks:
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) sampler_block --corner $$corner || exit 1; \
	  signoff sim $(CONFIG) arbiter_block --corner $$corner || exit 1; \
	done

fold-group:
	for corner in $(CORNERS); do signoff sim $(CONFIG) fold_group --corner $$corner || exit 1; done

bank:
	for corner in $(CORNERS); do signoff sim $(CONFIG) trim_bank --corner $$corner || exit 1; done

cal:
	SIGNOFF_DIR=build/cal python3 -m kanfold.logic

cost:
	SIGNOFF_HEADER=$(COST_FROM)/spec/staircase/tt/header.spice SIGNOFF_NETLIST=$(COST_FROM)/spec/staircase/tt/cells.spice \
	SPICE_USERINIT_DIR=$(COST_FROM)/spice SIGNOFF_DIR=build/cost SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt python3 -m kanfold.cost

unit:
	python3 -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf build .pytest_cache
