# tsense and multat

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := tsense_bias tsense_ptat tsense_ctat tsense_2t

.PHONY: all sensor sizes netlists layout benches tool-test extract extract-test conversion-time delay-uncascoded crossings map digital digital-test mismatch-test test clean

all: sensor

sensor: sizes netlists layout

# the tables are extracted once when missing; make extract renews them
TABLES := build/extract/switch_tt.tsv

$(TABLES):
	bin/multat extract spec/tsense.spec

# rewrites spice/sizes.tcl only when the sizes change
sizes: $(TABLES)
	bin/multat size spec/tsense.spec

netlists: sizes $(CELLS:%=build/spice/%.spice)

build/spice/%.spice: spice/render.tcl spice/sizes.tcl
	tclsh spice/render.tcl build/spice $*

layout: sizes $(CELLS:%=build/gds/%.gds)

# one Magic run folder per cell
build/gds/%.gds: layout/%.tcl layout/cells.tcl spice/sizes.tcl
	mkdir -p build/mag/$* build/gds
	cd build/mag/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl ../../gds > magic.log 2>&1
	grep -q "^magic drc $*: 0$$" build/mag/$*/magic.log || { tail -20 build/mag/$*/magic.log; rm -f $@; exit 1; }

benches: netlists layout
	signoff sim signoff/tsense.toml bias --corner tt
	signoff sim signoff/tsense.toml ptat --corner tt

tool-test:
	tclsh tests/all.tcl

extract:
	bin/multat extract spec/tsense.spec

# reproduction, feedback and starved-stage checks against fresh ngspice runs
extract-test: extract
	tclsh tests/all.tcl -ngspice

# CPU time of one conversion of the switched paths in ngspice, outside CI,
# at a largest step of one clock period and of a quarter
conversion-time: $(TABLES)
	tclsh tests/tool/conversion_time.tcl -step 1 -work build/conversion/step1
	tclsh tests/tool/conversion_time.tcl -step 0.25 -work build/conversion/step0p25

# ramp flatness and swap charge in ngspice on the delay path of commit
# 6066796, without cascodes and with swap switches added, outside CI
delay-uncascoded: $(TABLES)
	tclsh tests/tool/uncascoded.tcl -work build/uncascoded

# the blocks' benches and rows at every crossing of the specification's
# ranges, outside CI; doc/crossings.md gives the figures
signoff/tsense_crossings.toml: signoff/crossings.tcl
	tclsh signoff/crossings.tcl

crossings: netlists layout signoff/tsense_crossings.toml
	git diff --exit-code --stat -- signoff/tsense_crossings.toml || { echo "make crossings: the committed signoff/tsense_crossings.toml is not what signoff/crossings.tcl writes"; exit 1; }
	signoff run signoff/tsense_crossings.toml

# the feasibility map of the delay path, outside CI; writes doc/feasibility.md
map: $(TABLES) layout
	bin/multat map spec/tsense.spec

# the sequencer, counter and phases in one library for ngspice's d_cosim
DIGITAL := digital/tsense_digital.v digital/tsense_sequencer.v digital/tsense_counter.v digital/tsense_phases.v

build/digital/tsense_digital.so: $(DIGITAL)
	rm -rf build/digital/tsense_digital_obj_dir build/digital/tsense_digital.so
	mkdir -p build/digital
	cd build/digital && ngspice vlnggen $(DIGITAL:%=../../%) < /dev/null > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -f $@ || { tail -20 build/digital/vlnggen.log; exit 1; }

digital: build/digital/tsense_digital.so

# the RTL in Icarus and the XSPICE models in ngspice on the same windows,
# then the digital part in the loop with the sized output stages, whose
# hand figure reads the tables
digital-test: digital $(TABLES)
	status=0; tclsh tests/digital/digital.test || status=1; tclsh tests/digital/loop.test || status=1; exit $$status

# the mismatch prediction's VPTAT and VCTAT sigma against 30 fixed-seed
# samples of signoff sim, after the layouts
mismatch-test: sensor
	tclsh tests/tool/mismatch_signoff.tcl

test: tool-test extract-test digital-test sensor mismatch-test
	git diff --exit-code --stat -- spice/sizes.tcl || { echo "make test: the committed spice/sizes.tcl is not what multat size writes"; exit 1; }
	signoff run signoff/tsense.toml

clean:
	rm -rf build
