# veegrid

Veegrid is a Python library of SKY130 layout primitives and the blocks built from them. Its
product block is dac10, a 10-bit segmented current-steering DAC with 6 thermometer-coded
MSBs and 4 binary-weighted LSBs, a 10 uA LSB and an 80 uA trimmed reference. Every cell is
described once in Python. The same description writes the xschem schematic and symbol, the
SPICE netlist for LVS, and the Magic Tcl that draws the layout.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view into build/ (schematics, netlists, Magic Tcl, .mag, GDS, LEF) |
| `make check` | runs the tests and the structure check, then `signoff run signoff/dac10_ci.toml`, then the trim-code check |
| `make full` | the whole specification table, nine corners with 40 mismatch samples at each |
| `make update-views` | copies the rebuilt schematics and LEF over the committed ones in xschem/ and lef/ |
| `make CELLS="unit_cell"` | builds only the named cells and the cells they place |
| `make SEG=5` | builds every cell at 5 thermometer bits, cs_array, the decoder, switch_msb, switch_bit0 to switch_bit4 and switch_matrix among them; SEG is 4 to 7, and the sizing file's dac.thermometer_bits without it |
| `make vss-drop` | extracts cs_array and finds its vss drop at full scale (doc/cs_array.md); rewrites doc/cs_array_run.json |
| `make sizing` | mismatch fit, unit sizing, unit_cell spread and segmentation sweep with the estimated decoder (doc/sizing.md); rewrites the unit's size in design/dac10.toml |
| `make segmentation` | the segmentation sweep with the drawn logic row and the decoder built at SEG 4 to 7 (doc/sizing.md); rewrites doc/segmentation_run.json and its figure |
| `make mirror-study` | mismatch of the extracted cc_mirror against one unit_cell (doc/primitives.md) |
| `make pictures` | builds the views, then draws a layout and a schematic PNG of each primitive into doc/pictures |
| `make shield-study` | coupling from a met2 wire beside bias_route to Vb, with and without the shield (doc/primitives.md) |
| `make reference-probe` | ref80u's core at the nine corners for the trim hand design (doc/reference.md); rewrites doc/reference_probe.json |
| `make reference` | ref80u's static solution at every code, loop gain, start-up trip point and startup bench at the five corners of the CI form, on the schematic netlists (Reference, Amplifier, start-up and mirrors); rewrites doc/reference_run.json |
| `make calibration-target` | the current that ref80u is trimmed to, 80 uA over cc_mirror's mean ratio; rewrites ref80u.target_ua in design/dac10.toml |
| `make calibration` | veegrid.calibrate trims ref80u at the five corners of the CI form and at 10 mismatch samples at tt_27, and reads codes 0 and 15 at the extreme corners (Reference, Calibration); rewrites doc/calibration_run.json |
| `make ref-line` | ref80u at its calibrated code from 1.62 to 1.98 V at tt_27 (Reference, Line and temperature); rewrites doc/ref_line_run.json |
| `make ref-temp` | ref80u from -40 to 125 C at tt, untrimmed, trimmed and with the resistor card's TC restored; rewrites doc/ref_temp_run.json |
| `make resistor-tc` | the TC of both trim units on signoff's model lines at tt, ss and ff and on the kit's other library file, held to the sizing file's (Reference, Resistor TC) |
| `make ladder-steps` | trim_ladder and trim_ladder_r2 extracted and run at every code where they sit in the core, at ss_m40 and ff_125 (Reference, Trim hand design) |
| `make emitter-wiring` | delta VBE of the extracted pnp_group with its wire resistance against its schematic, at tt_27, ss_m40 and ff_125 (Reference, pnp_group) |
| `make logic-study` | levels and delays of the extracted logic cells at seven corners (doc/switch_matrix.md) |
| `make driver-bench` | crossing point, delay and skew of the extracted driver under an MSB switch pair at three corners (doc/switch_matrix.md); rewrites doc/driver_run.json |
| `make switch-study` | drive coupling into vb2 of the extracted switch cells, their open latches written at seven corners, and switch_msb's margins and output resistance at the five corners of the CI form (doc/switch_matrix.md); rewrites doc/switch_run.json |
| `make seg-variants` | cs_array and switch_matrix at SEG 4, 5 and 7: the array check, the count of units on every drain net of the extracted array, the structure check and signoff's drc and lvs, then SEG 6 again (doc/cs_array.md, doc/switch_matrix.md) |
| `make switch-variants` | switch_msb, switch_bit4 and switch_bit5 at SEG 4, 5 and 7 through the structure check and signoff's drc and lvs, then SEG 6 again (doc/switch_matrix.md) |
| `make code-check` | builds the schematic of switch_matrix at SEG 4, 5, 6 and 7 and holds every MSB and binary cell to its code at all 1024 codes with clk high (`python3 -m veegrid.checks.codes`), then builds the product's SEG again |
| `make matrix-codes` | the extracted switch_matrix at tt_27 at each of the 64 MSB codes, held to the code check cell by cell and to the hand value of the outp current; runs in build/matrix_codes |
| `make matrix-settle` | the extracted switch_matrix at ss_m40 at 200 MS/s over the decoder's worst code transitions; prints the least settling margin before the latches open; runs in build/matrix_settle |

After signoff, `make check` holds the trim code that the rout bench picked at each corner of the
CI form, on the extracted ref80u, to the code and current of the calibration table,
`python3 -m veegrid.checks.trim_codes` (Reference, Calibration).

`make check` also runs the structure check, `python3 -m veegrid.checks.structure`, which
requires a closed, contacted p-tap guard ring, tied to vss, round every device of each cell
that design/structure.toml lists, and vss on met2 beside, met1 below and met3 above every
shielded bias wire that it lists. `make` stops on a cell that draws a ring or a shielded route
and is missing from that list. The crossing corners are in
signoff/dac10_crossings.toml and are run by hand with `signoff sim`, never in CI.

The sizing file is design/dac10.toml (`make DESIGN=path` picks another). A missing file, a
missing key, a value that is not a positive number, or an unknown cell name stops the build
with a message that names the file and the key or cell.

## Opening a view

The committed schematics and symbols in xschem/ open from any folder with the folder's own
xschemrc, which reads the kit's settings and puts xschem/ first on the symbol path:

    xschem --rcfile xschem/xschemrc xschem/unit_cell.sch

Each device stack is drawn drain over source and wired. A logic gate is drawn with its pfet
network over its nfet network, vddd wired at the top and vss at the bottom, and the pass gates of
the latch stand apart. Kit resistors in series are drawn as a wired chain from top to bottom,
with the switches that bypass its segments in a column beside it. Ports and nets that leave a
stack or chain carry a pin label, and inner nets (src, tail, mid) a wire label, because
signoff's extraction takes its net names from the schematic and the rout bench probes them.

tests/test_views.py holds the port order of each .mag, symbol and subcircuit to the cell's, and
every LEF in lef/ to a pin for each port, SYMMETRY X Y and OBS over every routing layer the cell
draws. The abutment cells carry their port labels on metal of their own, so a hierarchical
Magic extraction names each tile's nets at the top.

## Tools

The build needs Magic, xschem, ngspice, netgen and the sky130A PDK under `$PDK_ROOT`, and
Python 3.11 with the packages in requirements.txt. Sign-off needs the `signoff` command
installed on the machine. It runs the PDK's DRC, LVS, extraction and the benches in
benches/ on the extracted netlists, and holds each figure against the locked specification
in signoff/dac10.limits.toml and its short form signoff/dac10_ci.limits.toml. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is
on signoff/pending, the list of unmet rows and unbuilt parts, which CI prints.

`make pictures` draws each primitive's layout from build/gds with the klayout module, in the
layer colours of the kit's klayout/tech/sky130A.lyp, and its schematic from build/xschem with
xschem and the kit's xschemrc. xschem prints a PNG only through an X server, so it runs under
`xvfb-run` from Debian's xvfb package (`apt-get install xvfb`). Without xvfb-run the command
stops with a message, and the tests that draw schematics are skipped.

## Layout

| folder | contents |
|---|---|
| veegrid/ | the library: layout writers and rules, xschem writer, blocks, analysis |
| design/ | the sizing file |
| benches/ | ngspice benches |
| signoff/ | sign-off configurations, locked limits and the pending list |
| xschem/ | generated schematics and symbols, committed |
| lef/ | generated LEF, committed and held equal to the rebuilt copy |
| doc/ | reports, the design review table, the CI budget and the primitives' pictures |
| tests/ | pytest; tests/cases holds inputs written here, tests/fixtures files from elsewhere |
