# nova-hush: build the controller's co-simulation model, run the demo, run the whole sign-off.
#   make build   the controller (rtl/) as a d_cosim library for ngspice: build/cosim/ctrl_cosim.so
#   make demo    the converter at tt on a DC input: calibration, the trim found and a few words
#   make test    the whole sign-off: signoff run signoff/nova_hush.toml (last line SIGNOFF PASS/OPEN/FAIL)
#   make ctrl    the controller's self-checking bench alone

.PHONY: all build demo test ctrl lock clean

all: build

build: build/cosim/ctrl_cosim.so

build/cosim/ctrl_cosim.so: rtl/ctrl.sv rtl/ctrl_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

demo: build
	bash scripts/demo.sh

test: build
	signoff run signoff/nova_hush.toml

ctrl:
	bash scripts/ctrl_bench.sh

lock:
	signoff lock

clean:
	rm -rf build
