PYTHON ?= python3
WORKERS ?= 4
CELLS ?=
DESIGN ?= design/dac10.toml
SEG ?=

.PHONY: all views update-views check test signoff full sizing mirror-study vss-drop pictures gradient-study shield-study reference-probe reference calibration-target calibration ref-line ref-temp resistor-tc ladder-steps emitter-wiring seg-variants switch-variants switch-variant segmentation logic-study driver-bench switch-study code-check matrix-netlist matrix-codes matrix-settle clean

all: views

views:
	$(PYTHON) -m veegrid.build --design $(DESIGN) $(if $(SEG),--seg $(SEG)) $(CELLS)

# copy the rebuilt schematics and LEF over the committed ones
update-views: views
	mkdir -p xschem lef
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lef/*.lef lef/

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/dac10_ci.toml

check: views
	$(PYTHON) -m pytest -q tests
	$(PYTHON) -m veegrid.checks.structure
	signoff run signoff/dac10_ci.toml
	$(PYTHON) -m veegrid.checks.trim_codes

# the whole table, run before a release and at each review
full: views
	signoff run signoff/dac10.toml

# mismatch fit, unit sizing, unit_cell spread and segmentation sweep; rewrites design/dac10.toml
sizing:
	$(PYTHON) -m veegrid.analysis.study fit --design $(DESIGN)
	$(PYTHON) -m veegrid.build --design $(DESIGN) unit_cell
	signoff extract signoff/dac10_ci.toml unit_cell
	$(PYTHON) -m veegrid.analysis.study spread --design $(DESIGN)
	$(PYTHON) -m veegrid.analysis.study report --design $(DESIGN)

# mismatch of the extracted cc_mirror against one extracted unit_cell
mirror-study:
	$(PYTHON) -m veegrid.build --design $(DESIGN) unit_cell cc_mirror
	signoff extract signoff/dac10_ci.toml unit_cell cc_mirror
	$(PYTHON) -m veegrid.analysis.study mirror --design $(DESIGN)

# drop on the array's vss mesh at full scale, from the extracted cs_array at tt_27
vss-drop: views
	signoff extract signoff/dac10_ci.toml cs_array
	signoff run signoff/dac10_ci.toml --only spec
	$(PYTHON) -m veegrid.analysis.vss_drop --design $(DESIGN) $(if $(SEG),--seg $(SEG)) --record

# layout and schematic pictures of the primitives, committed in doc/pictures
pictures: views
	$(PYTHON) -m veegrid.pictures

# gradient INL of the tiler's sequence and of raster order at every SEG (doc/cs_array.md)
gradient-study:
	$(PYTHON) -m veegrid.analysis.array_study --design $(DESIGN) --json doc/gradient_run.json

# coupling from an aggressor met2 wire to Vb, with and without the shield
shield-study:
	$(PYTHON) -m veegrid.analysis.study shield --design $(DESIGN)

# ref80u's core at the nine corners for the trim hand design; rewrites doc/reference_probe.json
reference-probe:
	$(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic unit_cell cc_mirror
	$(PYTHON) -m veegrid.analysis.reference_probe --design $(DESIGN) --workers $(WORKERS)

# ref80u's static solution at every code, loop gain, start-up trip point and startup bench at the
# five corners of the CI form, on the schematic netlists; rewrites doc/reference_run.json
reference:
	$(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic ref80u cc_mirror
	$(PYTHON) -m veegrid.analysis.reference --design $(DESIGN) --workers $(WORKERS)

# the current that ref80u is trimmed to, the reference current over cc_mirror's mean ratio; rewrites
# ref80u.target_ua in design/dac10.toml
calibration-target:
	$(PYTHON) -m veegrid.analysis.calibration target --design $(DESIGN)

# veegrid.calibrate on ref80u at the five corners of the CI form and at 10 mismatch samples at tt_27;
# rewrites doc/calibration_run.json
calibration:
	$(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic ref80u cc_mirror
	$(PYTHON) -m veegrid.analysis.calibration table --design $(DESIGN) --workers $(WORKERS)

# ref80u at the code calibrated at tt_27, from 1.62 to 1.98 V; rewrites doc/ref_line_run.json
ref-line:
	$(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic ref80u cc_mirror
	$(PYTHON) -m veegrid.analysis.reference_sweeps line --design $(DESIGN) --workers $(WORKERS)

# ref80u at tt from -40 to 125 C, at code 8, at the calibrated code and with the resistor card's TC
# restored; rewrites doc/ref_temp_run.json
ref-temp:
	$(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic ref80u cc_mirror
	$(PYTHON) -m veegrid.analysis.reference_sweeps temperature --design $(DESIGN) --workers $(WORKERS)

# the TC of both trim units on signoff's model lines at tt, ss and ff and on the kit's other library
resistor-tc:
	$(PYTHON) -m veegrid.analysis.resistor_tc --design $(DESIGN) --workers $(WORKERS)

# both extracted trim ladders at every code where they sit in the core, at ss_m40 and ff_125
ladder-steps:
	$(PYTHON) -m veegrid.build --design $(DESIGN) trim_ladder trim_ladder_r2
	signoff extract signoff/dac10_ci.toml trim_ladder trim_ladder_r2
	$(PYTHON) -m veegrid.analysis.ladder

# delta VBE of the extracted pnp_group with its wire resistance against its schematic
emitter-wiring:
	$(PYTHON) -m veegrid.build --design $(DESIGN) pnp_group
	signoff extract signoff/dac10_ci.toml pnp_group
	$(PYTHON) -m veegrid.analysis.emitter_wiring

# cs_array and switch_matrix at SEG 4, 5 and 7: build, array check, extraction, count of units on each
# drain net, structure check, drc and lvs; the product's SEG is built again at the end
seg-variants:
	for seg in 4 5 7; do \
	  $(MAKE) views SEG=$$seg CELLS="cs_array abut_cs_array switch_matrix" && \
	  $(PYTHON) -m veegrid.checks.array --seg $$seg && \
	  signoff extract signoff/dac10_ci.toml cs_array && \
	  $(PYTHON) -m veegrid.checks.owners --seg $$seg && \
	  $(PYTHON) -m veegrid.checks.structure --seg $$seg switch_matrix && \
	  signoff run signoff/dac10_ci.toml --only drc,lvs -j $(WORKERS) || exit 1; \
	done
	$(MAKE) views
	rm -f build/*/switch_bit4* build/*/switch_bit5*

# switch_msb and the binary cells past switch_bit3 at SEG 4, 5 and 7: build, structure check, drc and
# lvs; signoff checks only the cells that its design file lists, so switch_bit4 and switch_bit5 get
# the build's drc and the structure check alone. The variant cells are removed from build/ after the
# product's SEG is built again, so that update-views does not commit them
switch-variants:
	$(MAKE) switch-variant SEG=4 CELLS="switch_msb switch_bit4 switch_bit5"
	$(MAKE) switch-variant SEG=5 CELLS="switch_msb switch_bit4"
	$(MAKE) switch-variant SEG=7 CELLS="switch_msb"
	$(MAKE) views
	rm -f build/*/switch_bit4* build/*/switch_bit5*

switch-variant: views
	$(PYTHON) -m veegrid.checks.structure --seg $(SEG) $(CELLS)
	signoff run signoff/dac10_ci.toml --only drc,lvs -j $(WORKERS)

# the segmentation sweep with the drawn logic row and the decoder block built at each SEG, against the
# estimate of make sizing (doc/sizing.md); rewrites doc/segmentation_run.json and doc/segmentation_veegrid.png
segmentation:
	for seg in 4 5 6 7; do \
	  $(MAKE) views SEG=$$seg CELLS=decoder && \
	  $(PYTHON) -m veegrid.analysis.segmentation record --seg $$seg || exit 1; \
	done
	$(MAKE) views
	$(PYTHON) -m veegrid.analysis.segmentation report --design $(DESIGN)

# levels and delays of the extracted logic cells at seven corners (doc/switch_matrix.md)
logic-study: views
	$(PYTHON) -m veegrid.analysis.logic --json doc/logic_run.json

# crossing point, delay and skew of the extracted driver under an MSB switch pair (doc/switch_matrix.md)
driver-bench: views
	$(PYTHON) -m veegrid.analysis.driver --design $(DESIGN) --workers $(WORKERS) --json doc/driver_run.json

# drive coupling into vb2 of the extracted switch cells, and switch_msb on 16 unit sources at the
# five corners of the CI form (doc/switch_matrix.md); rewrites doc/switch_run.json
switch-study: views
	$(PYTHON) -m veegrid.analysis.switch --json doc/switch_run.json

# code-to-cell check of the switch matrix's schematic at every SEG; every SEG runs before the
# verdict, and the product's SEG is built again at the end
code-check:
	status=0; \
	for seg in 4 5 6 7; do \
	  $(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic --seg $$seg switch_matrix && \
	  $(PYTHON) -m veegrid.checks.codes --seg $$seg || status=1; \
	done; \
	$(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic switch_matrix || status=1; \
	rm -f build/*/switch_bit4* build/*/switch_bit5*; \
	exit $$status

# the extracted switch_matrix, with the schematics that the corner decks and the code check read
matrix-netlist:
	$(PYTHON) -m veegrid.build --design $(DESIGN) switch_matrix
	$(PYTHON) -m veegrid.build --design $(DESIGN) --views schematic unit_cell cc_mirror
	signoff extract signoff/dac10_ci.toml switch_matrix

# the extracted switch_matrix at the 64 MSB codes (tt_27), and its decoded data settling before each
# latch opens (ss_m40); each runs in its own folder under build/
matrix-codes: matrix-netlist
	$(PYTHON) -m veegrid.analysis.matrix codes --design $(DESIGN)

matrix-settle: matrix-netlist
	$(PYTHON) -m veegrid.analysis.matrix settle --design $(DESIGN)

clean:
	rm -rf build
