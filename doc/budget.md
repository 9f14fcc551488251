# CI budget

CI must finish within 60 minutes on 2 cores, or 120 core-minutes. The plan's budget line for
each part is set against the wall time that the CI log shows. The times below are from
`.ci/run` on a clean clone of commit a00de9a (this machine, 8 cores, HOME empty). The log prints
the install time and the time of `make check`, pytest prints its own time, and signoff prints the
seconds of each check, which run side by side. The build's time is what remains of `make check`.
An earlier run, at bb21034 before ref80u and its parts, took 368 s.

| part | plan's line (core-minutes) | measured in this run | notes |
|---|---|---|---|
| install and pytest | 8 | install 2 s, pytest 152 s | packages were already present; tests/test_resistor_tc.py takes about 40 s, tests/test_trim_ladder.py about 18 s and tests/test_codes.py builds and checks the SEG 6 netlist in about 3 s |
| build (`make`) | not in the plan's table | not timed on its own in this run | Magic and xschem for 36 cells and the cells they place, switch_matrix's 67 switch cells and ref80u's rows among them |
| drc, lvs, pex and lef | 20 | drc 260 s, lvs 86 s, pex 86 s, lef 21 s | 36 cells; the drc of cs_array, switch_matrix and ref80u runs longest |
| structure check | in the line of the faults | not timed here (44 s in a run on the branch of pnp_group) | 25 ringed cells and 11 shielded routes of 10 cells |
| startup and rout | 5 | spec check 123 s | the rout runs and the startup bench at the five corners, whose row stays open until dac10 is laid out |
| static, spectrum, carry, gradient, macromodel, coupling | 43 | not run | benches not built |
| faults | 22 | 19 s for guard_removed, shield_removed and guard_removed_array | msb_shrunk, raster_order and trim_segment are not built |
| whole `make check` | | 580 s | |

The SEG variants are not in CI. `make seg-variants` took 720 s at commit 49d0cd9 for SEG 4, 5 and
7, about 4 minutes a variant: the build of cs_array and switch_matrix with the cells they place,
the array check, the extraction of cs_array, the count of units, the structure check of
switch_matrix and signoff's drc and lvs of every listed cell (drc 84, 77 and 138 s and lvs 83, 69
and 116 s, side by side with `-j 2`), with the rebuild of SEG 6 after them. `make views` on a
fresh worktree took 48 s before it. `make code-check` took 22 s at commit 9a93082 for all four
SEG. `make switch-variants` took 230 s at commit 561cfaa for switch_msb at SEG 4, 5 and 7 and
switch_bit4 and switch_bit5, about 65 s a variant. The decoder alone at SEG 4, 5 and 7 took 58,
65 and 64 s of signoff's drc and lvs at commit 0bdcafb. `make segmentation`, which builds the
decoder at four SEG and rebuilds SEG 6, took 59 s at commit d1c7311.

The transistor-level runs of the extracted switch_matrix are not in CI either: the 64 MSB codes at
tt_27 took 780 s and the settling transient at ss_m40 1390 s, one ngspice thread each, at commit
cbb346e. The study targets (`make driver-bench`, `make logic-study`, `make vss-drop`, `make
reference-probe`, `make switch-study`) are not in CI, and CI checks their committed results.
`make switch-study` took 59 s. The startup bench of ref80u took 70 s under `signoff sim` for the five corners of the short form and 71 s for the five crossing corners, at commits 1fabd28 and aa32fbc; the ref_startup row is judged on dac10, so CI does not run it yet.

Every part that exists is far inside its line. The lines for the benches that do not exist
yet stay estimates until their issues measure them. The sizing and mirror studies (`make
sizing`, about 7 minutes on 8 cores, and `make mirror-study`, about 3 minutes) are not part of
CI, and CI checks their committed results instead.
