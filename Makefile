# nova-hush: build the controller's co-simulation model, run the demo, run the whole sign-off.
#   make build   the controller (rtl/) as a d_cosim library for ngspice: build/cosim/ctrl_cosim.so
#   make demo    the converter at tt on a DC input: calibration, the trim found and a few words
#   make layout  the drawn blocks' layouts from their Magic scripts (layout/): build/layout/lf_caps.gds,
#                build/layout/ra.gds (ra.tcl also runs KLayout to add the rhigh layers Magic leaves out),
#                build/layout/ra_trim.gds
#   make extracted  the drawn residue amplifier and its trim branch extracted with their parallel fingers
#                merged (build/extracted-own/ra.spice, ra_trim.spice): Magic's extraction of the flattened
#                layout (scripts/extract_own.tcl, every wiring capacitance kept), then
#                scripts/merge_fingers.py; the converter's sign-off simulates these (extracted = ...)
#   make png     the layout pictures in docs/ (KLayout), committed with their generator scripts/layout_png.py
#   make test    the whole sign-off: each drawn block's configuration (signoff/lf_caps.toml, ra.toml,
#                ra_trim.toml), then signoff run signoff/nova_hush.toml on the drawn core (lf_caps, ra and
#                ra_trim extracted; its last line is the verdict: SIGNOFF PASS/OPEN/FAIL)
#   make signoff-full  the whole sign-off with the dc and untrimmed benches (signoff/nova_hush_full.toml),
#                outside CI: about two hours or more on 8 cores
#   make ctrl    the controller's self-checking bench alone
#   make flow    the controller from RTL to a routed layout (ORFS on ihp-sg13g2, flow/config.mk) and its
#                sign-off figures (bash flow/flow.sh, the bench flow): slack at the slow and fast Liberty
#                corners, free flip-flops, routed power, cells, area; products in build/flow/
#   make ctrl-png  the routed controller's picture docs/ctrl_layout.png (after make flow)

.PHONY: all build layout extracted png demo test signoff-full ctrl flow ctrl-png lock clean

all: build

build: build/cosim/ctrl_cosim.so

build/cosim/ctrl_cosim.so: rtl/ctrl.sv rtl/ctrl_cosim.sv scripts/build_cosim.sh
	bash scripts/build_cosim.sh

# Magic draws each layout from its script; the GDS is built, never committed.
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/lf_caps.gds build/layout/ra.gds build/layout/ra_trim.gds

build/layout/lf_caps.gds: layout/lf_caps.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lf_caps.tcl < /dev/null > build/layout/lf_caps.log 2>&1
	grep -q "written to $@" build/layout/lf_caps.log || { cat build/layout/lf_caps.log; rm -f $@; exit 1; }

build/layout/ra.gds: layout/ra.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ra.tcl < /dev/null > build/layout/ra.log 2>&1
	grep -q "written to $@" build/layout/ra.log || { cat build/layout/ra.log; rm -f $@; exit 1; }

build/layout/ra_trim.gds: layout/ra_trim.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ra_trim.tcl < /dev/null > build/layout/ra_trim.log 2>&1
	grep -q "written to $@" build/layout/ra_trim.log || { cat build/layout/ra_trim.log; rm -f $@; exit 1; }

# The project's own extraction of ra and ra_trim, fingers merged (signoff/nova_hush.toml: extracted).
extracted: build/extracted-own/ra.spice build/extracted-own/ra_trim.spice

build/extracted-own/%.spice: build/layout/%.gds cells/%.spice scripts/flatten_gds.py scripts/extract_own.tcl scripts/merge_fingers.py
	rm -rf build/extracted-own/$*
	mkdir -p build/extracted-own/$*
	klayout -zz -r scripts/flatten_gds.py -rd gds=$< -rd cell=$* -rd out=build/extracted-own/$*/flat.gds
	EXT_GDS=build/extracted-own/$*/flat.gds EXT_CELL=$* EXT_OUT=build/extracted-own/$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract_own.tcl < /dev/null > build/extracted-own/$*/extract.log 2>&1
	grep -q "^EXTRACTED" build/extracted-own/$*/extract.log || { cat build/extracted-own/$*/extract.log; exit 1; }
	python3 scripts/merge_fingers.py build/extracted-own/$*/$*.magic.spice cells/$*.spice $@

png: docs/lf_caps_layout.png docs/ra_layout.png docs/ra_trim_layout.png

docs/lf_caps_layout.png: build/layout/lf_caps.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/lf_caps.gds -rd cell=lf_caps -rd png=$@

demo: build
	bash scripts/demo.sh

docs/ra_layout.png: build/layout/ra.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/ra.gds -rd cell=ra -rd png=$@

docs/ra_trim_layout.png: build/layout/ra_trim.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=build/layout/ra_trim.gds -rd cell=ra_trim -rd png=$@

BLOCKS = lf_caps ra ra_trim

test: build layout extracted
	@echo "make test: CI's sign-off. signoff run on each drawn block (lf_caps, ra, ra_trim: DRC, LVS, extraction,"
	@echo "  one row each; a few minutes), then on the converter (signoff/nova_hush.toml: cal at 24 samples, model,"
	@echo "  power, coef, ctrl, flow, compos, ra_start; about 20 minutes on 8 cores). Each prints its verdict as its last line."
	@for b in $(BLOCKS); do echo "==== signoff run signoff/$$b.toml"; signoff run signoff/$$b.toml || exit 1; done
	@echo "==== signoff run signoff/nova_hush.toml"
	signoff run signoff/nova_hush.toml

signoff-full: build layout extracted
	@echo "make signoff-full: the whole sign-off (CI's plus the dc and untrimmed benches, 78 more converter runs):"
	@echo "  about two and a half hours on 8 cores; the verdict is its last line"
	signoff run signoff/nova_hush_full.toml

ctrl:
	bash scripts/ctrl_bench.sh

flow:
	mkdir -p build
	bash flow/flow.sh > build/flow.txt || { cat build/flow.txt; exit 1; }
	cat build/flow.txt

CTRL_GDS = build/flow/results/ihp-sg13g2/ctrl/base/6_final.gds

ctrl-png: docs/ctrl_layout.png

docs/ctrl_layout.png: $(CTRL_GDS) scripts/layout_png.py
	core=$$(sed -n 's/^core_area_um2 = //p' build/flow.txt); [ -n "$$core" ] || { echo "no core_area_um2 in build/flow.txt: run make flow" >&2; exit 1; }; \
	klayout -zz -r scripts/layout_png.py -rd gds=$(CTRL_GDS) -rd cell=ctrl -rd core=$$core -rd png=$@

lock:
	signoff lock

clean:
	rm -rf build
