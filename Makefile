# mobcap-sizer build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNERS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# stop before a tool starts when a file of the kit is missing
need = @test -r $(1) || { echo "make: $(2) $(1) is missing; set PDK_ROOT to the folder that holds sky130A" >&2; exit 1; }

LEAVES := layout/lib.tcl layout/ag_half.tcl layout/mirror.tcl layout/replica.tcl
SIZES := design/memcap/sizes.tcl

.PHONY: all netlist fit units layout test write picture lock clean

all: netlist layout fit units

# netlists written from the sizes, beside the committed copies
netlist: build/written/netlist/vdta.spice

build/written/netlist/vdta.spice: $(SIZES) design/memcap/emulator.tcl spec/memcap.toml tool/netlist.tcl tool/emulator.tcl tool/spec.tcl bin/mobcap-sizer
	tclsh bin/mobcap-sizer write --out build/written

# Eq. 4 fit at every corner and the Eq. 11 prediction, from the netlist
# just written
fit: build/written/design/memcap/predict.csv

build/written/design/memcap/fit.csv: build/written/netlist/vdta.spice signoff/memcap.limits.toml tool/fit.tcl
	$(call need,$(CORNERS),the kit's corner library)
	tclsh bin/mobcap-sizer fit --out build/written

build/written/design/memcap/predict.csv: build/written/design/memcap/fit.csv tool/predict.tcl
	tclsh bin/mobcap-sizer predict --out build/written

# unit fingers and core pairs of the size step, at every corner and hot point
units: build/written/design/memcap/units.csv

build/written/design/memcap/units.csv: $(SIZES) spec/memcap.toml signoff/memcap.limits.toml tool/units.tcl tool/fit.tcl
	$(call need,$(CORNERS),the kit's corner library)
	tclsh bin/mobcap-sizer units --out build/written

# layout of the VDTA and its leaf cells
layout: build/gds/vdta.gds

build/gds/vdta.gds: layout/vdta.tcl $(LEAVES) $(SIZES) tool/netlist.tcl
	$(call need,$(MAGICRC),Magic's start-up file)
	mkdir -p build/layout build/gds
	$(MAGIC) layout/vdta.tcl > build/layout/vdta.log 2>&1 || { tail -20 build/layout/vdta.log; exit 1; }
	test -s $@

# tests, then the whole sign-off on what was just built
test: all
	$(call need,$(CORNERS),the kit's corner library)
	tclsh tests/all.tcl
	signoff run signoff/memcap.toml

# rewrite the committed generated files from the sizes and the specification
write:
	tclsh bin/mobcap-sizer write
	tclsh bin/mobcap-sizer fit
	tclsh bin/mobcap-sizer predict
	tclsh bin/mobcap-sizer units

# redraw the layout picture of the README and the fit picture of the tool guide
picture: build/gds/vdta.gds doc/vdta_layout.py
	$${PYTHON_EXE:-python3} doc/vdta_layout.py build/gds/vdta.gds doc/vdta_layout.png
	tclsh doc/fit_plot.tcl design/memcap/fit.csv design/memcap/fit_points.csv doc/fit.svg

# copy the locked specification; CI never runs this
lock:
	@test -d ../shared/lock || { echo "make: no locked specification in ../shared/lock beside the project" >&2; exit 1; }
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
