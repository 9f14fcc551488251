# CI budget

CI must finish within 60 minutes on 2 cores, or 120 core-minutes. The plan's budget line for
each part is set against the wall time that the CI log shows. The times below are from
`.ci/run` on a clean clone of commit 6fa5272 (this machine, 8 cores, HOME empty). The log prints
the install time and the time of `make check`, pytest prints its own time, and signoff prints
the seconds of each check. The build's time is what remains of `make check`.

| part | plan's line (core-minutes) | measured in this run | notes |
|---|---|---|---|
| install and pytest | 8 | install 1 s, pytest 34 s | packages were already present; the extracted-netlist tests of bias_decap and trim_ladder take about 25 s of it |
| build (`make`) | not in the plan's table | about 15 s | Magic and xschem for 14 cells and the 3 core cells they place |
| drc, lvs, pex and lef | 20 | drc 12 s, lvs 4 s, pex 4 s, lef 2 s | 14 of the planned 25 cells; cs_array not yet among them |
| structure check | in the line of the faults | under 2 s | 10 ringed cells and 2 shielded ones |
| startup and rout | 5 | spec check 2 s for 5 rout runs | no startup bench yet |
| static, spectrum, carry, gradient, macromodel, coupling | 43 | not run | benches not built |
| faults | 22 | 5 s for guard_removed and shield_removed | the other three faults are not built |
| whole `make check` | | 65 s | |

cs_array and abut_cs_array, 1024 units and two arrays of them, were measured apart at commit
165b37c on this machine with signoff held to 2 cores. `make CELLS=cs_array` took 9.1 s, and
`signoff run signoff/dac10_ci.toml --only drc,lvs,pex,lef,rebuilt,faults -j 2` took 77 s for
all 14 cells, with drc 38 s, lvs 51 s, pex 56 s and faults 20 s for the three planted faults
(doc/cs_array.md).

Every part that exists is far inside its line. The lines for the benches that do not exist
yet stay estimates until their issues measure them. The sizing and mirror studies (`make
sizing`, about 7 minutes on 8 cores, and `make mirror-study`, about 3 minutes) are not part of
CI, and CI checks their committed results instead.
