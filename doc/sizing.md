# Unit sizing and segmentation

The LSB current source M1 is sized from the random mismatch of the PDK's nfet_01v8, following
the thesis's equations 3.1 to 3.5, and the segmentation is checked with the area sweep of its
section 3.4. `make sizing` runs the whole study and rewrites the unit's W and L and the
mismatch constants in design/dac10.toml. Every figure below, except those of Segmentation with
the drawn logic, is from `make sizing` at commit 58c2e26, whose results are committed in
doc/sizing_run.json and doc/segmentation_thesis.png, both written by
`python3 -m veegrid.analysis.study report`.

## Yield constant

The INL of the whole converter must stay within its target at a given yield, so the unit's
relative spread is bounded by

    sigma(I)/I <= INL / (C 0.5 sqrt(2^N - 1))

where C is the inverse normal distribution at 0.5 + yield/2, computed with scipy. Two points
of the thesis depart from this.

| item | thesis | computed here |
|---|---|---|
| C for a 99.7 % yield (section 3.1.1) | 3.2 | 2.9677 |
| yield that C = 3.2 gives | 99.7 % | 99.863 % |
| factor in equation 3.2 | 1023/2 = 511.5 | sqrt(1023)/2 = 15.99 |

The printed 1023/2 of equation 3.2 is taken as a conversion error, because the same line
ends with about 16 and equation 3.1 gives sqrt(1023)/2. The thesis's 3.2 makes its unit about
16 % larger in area than its stated yield needs.

The yield constant covers one code, not the worst of all 1,024 codes. A test draws 4,000
arrays of 1,024 units and finds the worst end-point INL beyond C/2 sqrt(1023) sigma in close to
2 exp(-C^2/2) = 2.4 % of them, not 0.3 %. A sign-off row that needs all 40 samples of a corner to
pass needs a per-sample yield of 0.997^(1/40) = 99.9925 %. The unit is therefore sized for an INL
of 0.5 LSB (the thesis's own target), half the specification's 1.0 LSB, which leaves this margin.

## Mismatch constants

A_VT and A_beta were fitted from the PDK's tt_mm models with pairs of square devices of 1, 2,
4 and 8 um sides, 200 samples each (seeds 1001 to 1200, one ngspice thread a run). For each
device the threshold and beta were taken from two saturation points (Vgs of 0.8 and 1.0 V, Vds
of 1.2 V) through sqrt(Id) = sqrt(beta/2) (Vgs - VT). The constants are for one device, that is
the pair's spread divided by sqrt(2). The fit is sigma = A / sqrt(W L) through the origin,
weighted by each point's statistical error and widened by the scatter of the points.

| constant | value | fit error |
|---|---|---|
| A_VT | 3.99 mV um | 0.28 mV um |
| A_beta | 0.041 % um | 0.013 % um |
| k' (beta L / W, mean of all devices) | 211.2 uA/V2 | |

| side (um) | sigma VT (mV) | sigma beta/beta (%) |
|---|---|---|
| 1 | 4.84 | 0.031 |
| 2 | 2.11 | 0.067 |
| 4 | 0.98 | 0.025 |
| 8 | 0.43 | 0.005 |

The threshold spread follows 1/sqrt(W L) except at 1 um, where narrow and short channel
effects add to it. The beta spread of these models is tiny and does not follow the area law,
so A_beta is poorly determined. It is about 80 times smaller than the threshold term of equation
3.5 at the unit's overdrive, so its error does not move the unit size.

## Unit size

| quantity | value |
|---|---|
| INL target, yield | 0.5 LSB, 99.7 % |
| sigma(I)/I allowed | 1.054 % |
| overdrive (overdrive.source_v) | 0.25 V |
| W L from equation 3.5 | 9.18 um2 |
| W/L from the square law with k' | 1.515 |
| drawn W, L (rounded up to the grid) | 3.735 um, 2.465 um |

The overdrive of 0.25 V keeps the rout row met. After the resize, M1 keeps at least 183 mV of
margin over the short form's corners and the cell's output resistance is at least 477 MOhm
(doc/unit_cell.md gives the full table).

The drawn unit_cell was checked by a second simulation. Its extracted netlist was run on the
tt_mm models for 200 samples (seeds 1001 to 1200) with M1's gate held at the nominal 0.782 V
that gives 10 uA, and the cell current spread was compared with equation 3.5 at the overdrive
that the same nominal device shows (the gate voltage less its two-point threshold, 251 mV).

| figure | value |
|---|---|
| measured sigma(I)/I | 1.074 % |
| equation 3.5 | 1.048 % |
| ratio | 1.024 |

The test requires a ratio within 20 % and fails for a factor of 2 either way. It reads the
committed run and also checks that the run was made with the W and L now in the sizing file.

## Segmentation

Both bounds scale the analog area as 1/sigma^2. The DNL bound of equation 2.4 needs
2^(Nbin + 1) - 1 times the area that meets it with every bit thermometer-coded (2^N - 1 for a
plain binary converter). The thesis calls that area A_unit, and its section 3.4 reads it as the
analog area at 100 % segmentation. The INL bound needs a fixed area, (0.5 sqrt(2^N - 1) DNL/INL)^2
times A_unit. The decoder needs 2^M A_decode for M thermometer bits. The sweep takes the
specification's limits, 1.0 LSB of INL and 0.5 LSB of DNL.

With the thesis's A_unit = 9.155 um2 and A_decode = 5 um2 the least total is at M = 5 (50 %),
within the 50 to 60 % of its figure 3.8 (doc/segmentation_thesis.png). The analog area is set
by DNL up to M = 4, by INL at M = 5 and 6, and decoding dominates above, as the thesis describes.
Note that with the INL bound at the thesis's own 0.5 LSB the INL area rises fourfold and the
least total moves to M = 3 (30 %), so figure 3.8 is reproduced only with the looser INL bound.

For veegrid the area per unit is the extent of one M1 as the device code draws it, with the
row's 0.6 um device gap, 18.39 um2. Scaled from the unit's spread to the DNL bound, A_unit is
73.6 um2. The sizing study estimated the decoder area per thermometer cell as 8 minimum-inverter
equivalents (the row-column logic and the synchronized latch and driver, 16 transistors counted
in pairs) times 11.21 um2, the area of an nfet of 0.42/0.15 and a pfet of 0.84/0.15 drawn by
Magic's generator with its guard rings, so 89.7 um2 a cell. With that estimate the least total
is again at M = 5 (50 %), and the product's M = 6 needs 10,449 um2 against 7,578 um2 at M = 5.

### With the drawn logic

The sweep was re-run with the drawn cells. Each thermometer cell's logic is the logic row of
switch_msb, which holds aoi21, two unit inverters and the driver in 16.90 um by 4.80 um, or
81.12 um2, read from the SIZE of each cell's LEF. The decoder block (cell decoder) is built at
SEG 4 to 7, and its area is the SIZE of its LEF at each SEG. The LEF must carry exactly the
decoder's ports of that SEG, so a block left over from another SEG is refused. Each M from 4 to 7
takes 2^M logic rows, as the thesis counts its cells, and one decoder block. No decoder is built
at the other M, so their rows hold the logic alone and are lower bounds.

| M | decoder block (um2) | decoder per cell (um2) | analog (um2) | logic and decoder (um2) | total (um2) | total with the estimate (um2) |
|---|---|---|---|---|---|---|
| 4 | 1,394 | 87.1 | 9,351 | 2,692 | 12,042 | 10,786 |
| 5 | 2,016 | 63.0 | 4,708 | 4,612 | 9,320 | 7,578 |
| 6 | 2,281 | 35.6 | 4,708 | 7,473 | 12,180 | 10,449 |
| 7 | 4,159 | 32.5 | 4,708 | 14,543 | 19,250 | 16,190 |

The least total stays at M = 5 (50 %). The drawn logic row is 10 % smaller than the estimate's
89.7 um2 a cell, but the decoder block, which the estimate left out, adds 32.5 to 87.1 um2 a cell,
so every drawn total lies 1,256 to 3,060 um2 above the estimated one. The next best is M = 4, at
12,042 um2 or 2,723 um2 above M = 5, and the product's M = 6 needs 2,860 um2 more than M = 5,
against 2,871 um2 with the estimate. The lower bounds at M = 3 (19,424 um2) and M = 8
(25,474 um2) lie far above the least total, so no decoder at those M could move the optimum.
The sweep counts the logic and the decoders alone, as the thesis does, and leaves out the switch
pairs, the cascodes, the binary cells and the wiring of the matrix.

The figures are from `make segmentation` at commit d1c7311 and are kept in
doc/segmentation_run.json. The figure below is drawn by
`python3 -m veegrid.analysis.segmentation report`, which that command runs, with the estimate
dashed and the rows without a decoder open.

![segmentation sweep with the drawn logic](segmentation_veegrid.png)

`make segmentation` builds the decoder at each SEG, records its area, builds SEG 6 again and
writes the report. The report fails on a missing or garbled LEF or record, on a sizing record
whose estimate sweep does not follow from its areas, and when a lower bound is not above the
least drawn total, since the optimum is then undecided. With `--estimate-missing` it estimates
the decoder at a SEG that has no record as two nand2 for each of its output lines, and marks that
SEG as estimated. Before the decoder was drawn, that report at commit 96e10f4 estimated the blocks
at 264 to 653 um2 and also found M = 5. The drawn blocks are 5.3 to 6.4 times that estimate.
tests/test_segmentation.py checks a sweep by hand, decoder areas that favour M = 4 or M = 5 in
either order, a lower bound just above and at the least total, and missing or garbled areas,
LEF files, records and sizing records.
