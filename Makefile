# Daily targets for Girt. Every simulation goes through signoff, which supplies the kit's models and corners.

CONFIG := signoff/girt.toml
CORNER ?= ss_cold
SEED ?= 7
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
COSIM := build/cosim/girt_test_cosim.so

.PHONY: typ corners trim test pex model cosim devices clean

typ:
	signoff sim $(CONFIG) delay --corner tt --out build/typ

corners:
	@for corner in $(CORNERS); do \
	    signoff sim $(CONFIG) func --corner $$corner --out build/corners/func_$$corner | head -1 || exit 1; \
	    signoff sim $(CONFIG) delay --corner $$corner --out build/corners/delay_$$corner | head -1 || exit 1; \
	done
	python3 -m girt.offsets --seed $(SEED) --samples 40

trim: $(COSIM)
	signoff sim $(CONFIG) trim --corner $(CORNER) --out build/trim_$(CORNER)

devices:
	signoff sim $(CONFIG) devices --corner tt --out build/devices_tt
	signoff sim $(CONFIG) devices --corner ss_cold --out build/devices_ss_cold
	signoff sim $(CONFIG) devices --corner ff_hot --out build/devices_ff_hot

cosim: $(COSIM)

$(COSIM): rtl/girt_test.sv rtl/girt_test_cosim.sv rtl/build_cosim.sh
	rtl/build_cosim.sh build/cosim

test: $(COSIM)
	python3 -m pytest -q tests
	signoff run $(CONFIG)

pex:
	@echo "make pex: the core layout and its extraction are not built yet" >&2; exit 1

model:
	@echo "make model: the Python model is not built yet" >&2; exit 1

clean:
	rm -rf build
