# Arnquad build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ppf sf_buffer mixer_core lo_driver ota cmfb tia_fb bias
NETLISTS := $(CELLS:%=build/schematic/%.spice)
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)
PYTHON_EXE ?= python3

# xschem wants a writable ~/.xschem, and CI runs with an empty HOME
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

.PHONY: all netlist layout extracted pictures irr crossed pytest signoff test clean

all: netlist

netlist: $(NETLISTS)

layout: $(LAYOUTS) build/extracted/mixer_core_merged.spice

extracted: build/extracted/mixer_core_merged.spice

# Each layout script draws its cell in the working folder and writes CELL.gds there
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log"; exit 1; }

# The switch core as the whole circuit simulates it: Magic's extraction with each switch's
# four fingers merged into one device, which runs the transients about twice as fast. The
# configuration names this file, so the extraction itself runs from a copy without that key.
build/extracted/mixer_core_merged.spice: build/layout/mixer_core.gds build/schematic/mixer_core.spice tools/merge_fingers.py signoff/arnquad.toml
	@mkdir -p $(@D)
	sed '/^extracted = /d' signoff/arnquad.toml > build/extracted/magic.toml
	signoff extract build/extracted/magic.toml mixer_core --to build/extracted
	python3 tools/merge_fingers.py build/extracted/mixer_core.spice $@

# Layout pictures for the documents
pictures: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py $< $@

build/home/.xschem:
	mkdir -p $@

build/schematic/%.spice: schematic/%.sch | build/home/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) -o $(CURDIR)/build/schematic -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit header"; rm -f $@; exit 1; }

# Image rejection at the typical corner
irr: netlist
	signoff sim signoff/arnquad.toml irr --corner tt --samples 0 --out build/signoff/irr-tt

# Each block's shortest bench at the crossed corners, once, outside CI
crossed: netlist layout
	python3 tools/crossed.py signoff/crossed/corners.toml -j $(CORES) \
	  --run signoff/crossed/arnquad_crossed.toml conversion flo=433.92e6 \
	  --run signoff/crossed/arnquad_crossed.toml stability,startup,lo_drive \
	  --run signoff/crossed/ppf_crossed.toml rejection \
	  --run signoff/crossed/mixer_core_crossed.toml ron

pytest:
	python3 -m pytest -v tests

# Every configuration, whole
signoff: netlist layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config -j $(CORES) || exit 1; done

test: netlist layout pytest signoff

clean:
	rm -rf build
