# CI budget

CI must finish within 60 minutes on 2 cores, or 120 core-minutes. The plan's budget line for
each part is set against the wall time that the CI log shows. The times below are from
`.ci/run` on a clean clone of commit 8479a7b (this machine, 8 cores, HOME empty). The log prints
the install time and the time of `make check`, pytest prints its own time, and signoff prints
the seconds of each check, which run side by side. The build's time is what remains of
`make check`.

| part | plan's line (core-minutes) | measured in this run | notes |
|---|---|---|---|
| install and pytest | 8 | install 2 s, pytest 43 s | packages were already present; the extracted-netlist tests of bias_decap, trim_ladder and the driver take about 30 s of it |
| build (`make`) | not in the plan's table | about 25 s | Magic and xschem for 22 cells and the core cells they place, cs_array's 1,156 devices among them |
| drc, lvs, pex and lef | 20 | drc 49 s, lvs 24 s, pex 30 s, lef 6 s | 22 of the planned 25 cells; cs_array alone takes drc 12 s, lvs 19 s and pex 36 s |
| structure check | in the line of the faults | under 3 s | 12 ringed cells and 2 shielded ones |
| startup and rout | 5 | spec check 6 s for 5 rout runs | no startup bench yet |
| static, spectrum, carry, gradient, macromodel, coupling | 43 | not run | benches not built |
| faults | 22 | 18 s for guard_removed, shield_removed and guard_removed_array | msb_shrunk, raster_order and trim_segment are not built |
| whole `make check` | | 138 s | |

The SEG variants are not in CI. `make seg-variants` took 4 min 25 s on this machine for SEG 4, 5
and 7 (build, array check, extraction, count of units and signoff's drc and lvs of every cell),
about 1.5 minutes a variant. `make switch-variants` took 230 s at commit 561cfaa for switch_msb
at SEG 4, 5 and 7 and switch_bit4 and switch_bit5, about 65 s a variant. Nearly all of it is
signoff's drc and lvs of every listed cell (drc 49 to 53 s and lvs 56 to 58 s, side by side with
`-j 2`), and the rebuild of SEG 6 takes about 30 s. `make segmentation`, which builds the decoder
at four SEG and rebuilds SEG 6, took 59 s at commit d1c7311. The study targets (`make driver-bench`, `make logic-study`,
`make vss-drop`, `make reference-probe`) are not in CI either, and CI checks their committed
results. The switch cells and aoi21 add about 4 s of
DRC a cell and under 1 s each of LVS, extraction and LEF, run one cell at a time on one core, and
tests/test_switch.py about 16 s of pytest (measured on their branch, not in a clean-clone run).
`make switch-study` is not in CI and took 59 s, its build included.

Every part that exists is far inside its line. The lines for the benches that do not exist
yet stay estimates until their issues measure them. The sizing and mirror studies (`make
sizing`, about 7 minutes on 8 cores, and `make mirror-study`, about 3 minutes) are not part of
CI, and CI checks their committed results instead.
