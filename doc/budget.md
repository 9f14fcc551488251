# CI budget

CI must finish within 60 minutes on 2 cores, or 120 core-minutes. The plan's budget line for
each part is set against the wall time that the CI log shows. The times below are from
`.ci/run` on a clean clone of commit c2975fb (this machine, 8 cores, HOME empty). The log prints
the install time and the time of `make check`, pytest prints its own time, and signoff prints
the seconds of each check.

| part | plan's line (core-minutes) | measured in this run | notes |
|---|---|---|---|
| install and pytest | 8 | install 2 s, pytest 2.5 s | packages were already present |
| drc, lvs, pex and lef | 20 | drc 4 s, lvs 1 s, pex 1 s, lef 0 s | 2 cells (unit_cell, abut_unit_cell) of the planned 25 |
| build (`make`) | not in the plan's table | about 2 s | Magic and xschem for 2 cells |
| startup and rout | 5 | spec check 1 s for 5 rout runs | no startup bench yet |
| static, spectrum, carry, gradient, macromodel, coupling | 43 | not run | benches not built |
| faults | 22 | not run | no fault yet |
| whole `make check` | | 9 s | |

Every part that exists is far inside its line. The lines for the benches that do not exist
yet stay estimates until their issues measure them.
