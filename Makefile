CONFIG := signoff/kanfold.toml
CORNERS := tt slow fast

.PHONY: all typical corners linearity timing blocks fold-group bank cal unit test signoff clean

all: unit

typical:
	signoff sim $(CONFIG) staircase --corner tt

corners:
	for corner in $(CORNERS); do signoff sim $(CONFIG) staircase --corner $$corner || exit 1; done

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
