# CI budget

CI must finish within 60 minutes on 2 cores, or 120 core-minutes. The plan's budget line for
each part is set against the wall time that the CI log shows. The times below are from
`.ci/run` on a clean clone of commit 0dabe7e, pinned to two cores with `taskset -c 0,1` on this
machine, HOME empty. The log prints the install time and the time of `make check`, pytest prints
its own time, and signoff prints the seconds of each check, which run side by side. The build's
time is what remains of `make check`. The same run used 2785 s of user time in 27.8 minutes of
wall time. A run on all eight cores, at commit da3968e, took 841 s for `make check`. An earlier run,
at a00de9a, before the rout bench took its bias from ref80u, took 580 s on eight cores.

| part | plan's line (core-minutes) | measured on two cores | notes |
|---|---|---|---|
| install and pytest | 8 | install 2 s, pytest 309 s | packages were already present; tests/test_rout_hand.py runs the rout bench at tt_27 on the extracted cells, about 3 minutes with its trim search, tests/test_resistor_tc.py about 40 s and tests/test_calibration.py's shared-draw run about 15 s |
| build (`make`) | not in the plan's table | not timed on its own | Magic and xschem for 36 cells and the cells they place, switch_matrix's 67 switch cells and ref80u's rows among them |
| drc, lvs, pex and lef | 20 | drc 214 s, lvs 764 s, pex 764 s, lef 15 s | 36 cells side by side on two cores |
| structure check | in the line of the faults | not timed here | 25 ringed cells and 11 shielded routes of 10 cells |
| startup and rout | 5 | spec check 1201 s | the rout bench powers ref80u up two or three times at each of the five corners to pick its trim code, each a 60 us transient at 20 ns steps, and the startup bench runs its own 60 us target and two ramps; this is over the plan's line, and the whole run stays inside the 60 minutes |
| trim-code check | not in the plan's table | under a second | reads the rout bench's logs |
| static, spectrum, carry, gradient, macromodel, coupling | 43 | not run | benches not built |
| faults | 22 | 24 s for guard_removed, shield_removed and guard_removed_array | msb_shrunk, raster_order and trim_segment are not built |
| whole `make check` | | 1666 s | |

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
`make switch-study` took 59 s. Under `signoff sim` on eight cores, the startup bench took 5.4
minutes for the five corners of the short form and the five crossings together at commit 6c9fbf0,
and the rout bench 3.3 minutes for the five corners of the short form and 4.3 minutes for the nine
of the full table at commit ab426a9. `make calibration` took 2.0 minutes, `make reference` 4.2
minutes, and `make ref-line` and `make ref-temp` 20 s together, on three to five workers.

On two cores the sign-off checks (drc, lvs and pex side by side, about 13 minutes) and the rout
and startup benches (20 minutes) are over their lines, while install, pytest and the faults are
inside theirs. The whole run takes 27.8 of its 60 minutes. The benches that do not exist yet have
43 core-minutes in the plan, about 22 minutes on two cores, which would leave under 10 minutes
to spare, so the rout bench's trim search is the first place to cut if they run long. Their
lines stay estimates until their issues measure them. The sizing and mirror studies (`make
sizing`, about 7 minutes on 8 cores, and `make mirror-study`, about 3 minutes) are not part of
CI, and CI checks their committed results instead.
