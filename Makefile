# Arnquad build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ppf sf_buffer mixer_core lo_driver ota cmfb tia_fb bias lna
NETLISTS := $(CELLS:%=build/schematic/%.spice)
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES ?= $(shell nproc)
PYTHON_EXE ?= python3

# xschem wants a writable ~/.xschem, and CI runs with an empty HOME
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory'

.PHONY: all netlist layout extracted pictures datasheet irr linearity harmonic crossed pytest signoff test clean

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

# Datasheet from the runs in build/signoff and the model in doc/model; it needs matplotlib
# (python3 -m pip install matplotlib), and DATASHEET_FLAGS can name other run folders
datasheet:
	@python3 -c 'import matplotlib' 2>/dev/null || { echo "make datasheet needs matplotlib: python3 -m pip install matplotlib"; exit 1; }
	python3 tools/datasheet.py $(DATASHEET_FLAGS)

# The simulations that the datasheet reads beside the whole runs, each into its default folder
# with record.json beside it (commit, clean tree or not, exact command, dates, exit status).
# Every one runs even if another fails, and the target fails at the end if any did.
.PHONY: datasheet-runs
datasheet-runs: netlist layout
	python3 tools/datasheet.py runs

build/home/.xschem:
	mkdir -p $@

build/schematic/%.spice: schematic/%.sch | build/home/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) -o $(CURDIR)/build/schematic -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit header"; rm -f $@; exit 1; }

# Image rejection at the typical corner, on the drawn cells as the configuration names them
irr: netlist layout
	signoff sim signoff/arnquad.toml irr --corner tt --samples 0 --out build/signoff/irr-tt

# In-band compression and intercept at 433.92 MHz, outside CI (no row names the bench): a
# one-tone sweep and two-tone runs at each corner, then the page in doc/linearity. Both sweeps
# run even if one fails, and the summary refuses any missing or failed run.
LINEARITY_CORNERS := tt,ss_cold
LINEARITY_LEVELS := -40,-20,-15,-12,-10,-8,-7,-6,-5,-4,-2
LINEARITY_TWO_TONE := -26,-23,-20
LINEARITY_SIM := signoff sim signoff/arnquad.toml linearity --corner $(LINEARITY_CORNERS) --samples 0 -j 2
LINEARITY_COMPRESSION := $(LINEARITY_SIM) --at pin=$(LINEARITY_LEVELS) --out build/linearity/compression
LINEARITY_INTERCEPT := $(LINEARITY_SIM) --at pin=$(LINEARITY_TWO_TONE) --at tones=2 --at window=1u --out build/linearity/intercept

linearity: netlist layout
	@status=0; \
	$(LINEARITY_COMPRESSION) || status=1; \
	$(LINEARITY_INTERCEPT) || status=1; \
	PYTHONPATH=python python3 -m arnquad.linearity summary --out doc/linearity \
	  --compression build/linearity/compression --intercept build/linearity/intercept \
	  --corners=$(LINEARITY_CORNERS) --compression-levels=$(LINEARITY_LEVELS) --intercept-levels=$(LINEARITY_TWO_TONE) \
	  --command "make linearity" --command "$(LINEARITY_COMPRESSION)" --command "$(LINEARITY_INTERCEPT)" || status=1; \
	exit $$status

# The receiver's third-harmonic response at tt, outside CI (no row names the bench), with its record
harmonic: netlist layout
	python3 tools/datasheet.py runs harmonic

# Each block's shortest bench at the crossed corners, once, outside CI
crossed: netlist layout
	python3 tools/crossed.py signoff/crossed/corners.toml -j $(CORES) \
	  --run signoff/crossed/arnquad_crossed.toml conversion flo=433.92e6 \
	  --run signoff/crossed/arnquad_crossed.toml stability,startup,lo_drive \
	  --run signoff/crossed/ppf_crossed.toml rejection \
	  --run signoff/crossed/mixer_core_crossed.toml ron

# I/Q error model from block analyses: the band at every corner without mismatch, then
# DRAWS mismatch draws a corner at 433.92 MHz (DRAWS_tt and the like set one corner's count),
# never the whole-circuit transient. A failed
# run stays in draws.csv with its error, and make model goes on to the summary. Each step
# keeps its folder, so a later make model runs only the corners not yet drawn; remove
# build/model to start again.
DRAWS ?= 200
draws = $(or $(DRAWS_$(1)),$(DRAWS))
MODEL_CORNERS ?= tt ss_cold ff_hot
MODEL_BAND := 300e6,433.92e6,600e6,930e6
MODEL_SIM := signoff sim signoff/arnquad.toml model --at whole=0 -j $(CORES)
PPF_R := 200 320 510 820
PPF_C := 0.66e-12 0.72e-12 0.78e-12 0.84e-12
PPF_SPREAD = $(shell echo $(PPF_R) | awk '{for (i = 1; i <= NF; i++) printf "%g ", $$i * $(1)}')
POLYPHASE = PYTHONPATH=python $(PYTHON_EXE) -m arnquad.model polyphase --r $(1) --c $(PPF_C) --load 10e-15 --from 300e6 --to 930e6

.PHONY: model
model: build/model/band/spec/values.csv $(MODEL_CORNERS:%=build/model/draws-%/spec/values.csv)
	$(call POLYPHASE,$(PPF_R)) > build/model/ppf-nominal.txt
	$(call POLYPHASE,$(call PPF_SPREAD,1.3)) > build/model/ppf-rc-high.txt
	$(call POLYPHASE,$(call PPF_SPREAD,0.7)) > build/model/ppf-rc-low.txt
	mkdir -p doc/model
	PYTHONPATH=python $(PYTHON_EXE) -m arnquad.model summary --out doc/model \
	  --band build/model/band --draws $(MODEL_CORNERS:%=build/model/draws-%) \
	  --band-command "make model: $(MODEL_SIM) --corner tt,ss_cold,ff_hot --samples 0 --at flo=$(MODEL_BAND)" \
	  --draws-command "make model: $(MODEL_SIM) --corner CORNER --samples N, for CORNER=N in $(foreach corner,$(MODEL_CORNERS),$(corner)=$(call draws,$(corner)))" \
	  --filter-label "nominal" "RC 30% high" "RC 30% low" \
	  --filter-result build/model/ppf-nominal.txt build/model/ppf-rc-high.txt build/model/ppf-rc-low.txt \
	  --command "$(MODEL_SIM) --corner tt,ss_cold,ff_hot --samples 0 --at flo=$(MODEL_BAND) --out build/model/band" \
	  --command "$(MODEL_SIM) --corner CORNER --samples N --out build/model/draws-CORNER  (CORNER=N in $(foreach corner,$(MODEL_CORNERS),$(corner)=$(call draws,$(corner))))" \
	  --command "$(call POLYPHASE,$(PPF_R))" \
	  --command "$(call POLYPHASE,$(call PPF_SPREAD,1.3))" \
	  --command "$(call POLYPHASE,$(call PPF_SPREAD,0.7))"

build/model/band/spec/values.csv: | netlist layout
	rm -rf build/model/band
	-$(MODEL_SIM) --corner tt,ss_cold,ff_hot --samples 0 --at flo=$(MODEL_BAND) --out build/model/band
	@test -f $@ || { echo "signoff sim wrote no $@"; exit 1; }

build/model/draws-%/spec/values.csv: | netlist layout
	rm -rf build/model/draws-$*
	-$(MODEL_SIM) --corner $* --samples $(call draws,$*) --out build/model/draws-$*
	@test -f $@ || { echo "signoff sim wrote no $@"; exit 1; }

pytest:
	python3 -m pytest -v tests

# Every configuration, whole
signoff: netlist layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config -j $(CORES) || exit 1; done

test: netlist layout pytest signoff

clean:
	rm -rf build
