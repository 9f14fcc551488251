v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -710 60 -710 {}
L 4 60 -710 60 710 {}
L 4 60 710 -60 710 {}
L 4 -60 710 -60 -710 {}
L 4 80 -680 60 -680 {}
L 4 80 -660 60 -660 {}
L 4 80 -640 60 -640 {}
L 4 80 -620 60 -620 {}
L 4 80 -600 60 -600 {}
L 4 80 -580 60 -580 {}
L 4 80 -560 60 -560 {}
L 4 80 -540 60 -540 {}
L 4 80 -520 60 -520 {}
L 4 80 -500 60 -500 {}
L 4 80 -480 60 -480 {}
L 4 80 -460 60 -460 {}
L 4 80 -440 60 -440 {}
L 4 80 -420 60 -420 {}
L 4 80 -400 60 -400 {}
L 4 80 -380 60 -380 {}
L 4 80 -360 60 -360 {}
L 4 80 -340 60 -340 {}
L 4 80 -320 60 -320 {}
L 4 80 -300 60 -300 {}
L 4 80 -280 60 -280 {}
L 4 80 -260 60 -260 {}
L 4 80 -240 60 -240 {}
L 4 80 -220 60 -220 {}
L 4 80 -200 60 -200 {}
L 4 80 -180 60 -180 {}
L 4 80 -160 60 -160 {}
L 4 80 -140 60 -140 {}
L 4 80 -120 60 -120 {}
L 4 80 -100 60 -100 {}
L 4 80 -80 60 -80 {}
L 4 80 -60 60 -60 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 80 0 60 0 {}
L 4 80 20 60 20 {}
L 4 80 40 60 40 {}
L 4 80 60 60 60 {}
L 4 80 80 60 80 {}
L 4 80 100 60 100 {}
L 4 80 120 60 120 {}
L 4 80 140 60 140 {}
L 4 80 160 60 160 {}
L 4 80 180 60 180 {}
L 4 80 200 60 200 {}
L 4 80 220 60 220 {}
L 4 80 240 60 240 {}
L 4 80 260 60 260 {}
L 4 80 280 60 280 {}
L 4 80 300 60 300 {}
L 4 80 320 60 320 {}
L 4 80 340 60 340 {}
L 4 80 360 60 360 {}
L 4 80 380 60 380 {}
L 4 80 400 60 400 {}
L 4 80 420 60 420 {}
L 4 80 440 60 440 {}
L 4 80 460 60 460 {}
L 4 80 480 60 480 {}
L 4 80 500 60 500 {}
L 4 80 520 60 520 {}
L 4 80 540 60 540 {}
L 4 80 560 60 560 {}
L 4 80 580 60 580 {}
L 4 80 600 60 600 {}
L 4 80 620 60 620 {}
L 4 80 640 60 640 {}
L 4 80 660 60 660 {}
L 4 80 680 60 680 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 0 -730 0 -710 {}
L 4 0 730 0 710 {}
B 5 77.5 -682.5 82.5 -677.5 {name=outp dir=out}
B 5 77.5 -662.5 82.5 -657.5 {name=outn dir=out}
B 5 77.5 -642.5 82.5 -637.5 {name=k1 dir=inout}
B 5 77.5 -622.5 82.5 -617.5 {name=k2 dir=inout}
B 5 77.5 -602.5 82.5 -597.5 {name=k3 dir=inout}
B 5 77.5 -582.5 82.5 -577.5 {name=k4 dir=inout}
B 5 77.5 -562.5 82.5 -557.5 {name=k5 dir=inout}
B 5 77.5 -542.5 82.5 -537.5 {name=k6 dir=inout}
B 5 77.5 -522.5 82.5 -517.5 {name=k7 dir=inout}
B 5 77.5 -502.5 82.5 -497.5 {name=k8 dir=inout}
B 5 77.5 -482.5 82.5 -477.5 {name=k9 dir=inout}
B 5 77.5 -462.5 82.5 -457.5 {name=k10 dir=inout}
B 5 77.5 -442.5 82.5 -437.5 {name=k11 dir=inout}
B 5 77.5 -422.5 82.5 -417.5 {name=k12 dir=inout}
B 5 77.5 -402.5 82.5 -397.5 {name=k13 dir=inout}
B 5 77.5 -382.5 82.5 -377.5 {name=k14 dir=inout}
B 5 77.5 -362.5 82.5 -357.5 {name=k15 dir=inout}
B 5 77.5 -342.5 82.5 -337.5 {name=k16 dir=inout}
B 5 77.5 -322.5 82.5 -317.5 {name=k17 dir=inout}
B 5 77.5 -302.5 82.5 -297.5 {name=k18 dir=inout}
B 5 77.5 -282.5 82.5 -277.5 {name=k19 dir=inout}
B 5 77.5 -262.5 82.5 -257.5 {name=k20 dir=inout}
B 5 77.5 -242.5 82.5 -237.5 {name=k21 dir=inout}
B 5 77.5 -222.5 82.5 -217.5 {name=k22 dir=inout}
B 5 77.5 -202.5 82.5 -197.5 {name=k23 dir=inout}
B 5 77.5 -182.5 82.5 -177.5 {name=k24 dir=inout}
B 5 77.5 -162.5 82.5 -157.5 {name=k25 dir=inout}
B 5 77.5 -142.5 82.5 -137.5 {name=k26 dir=inout}
B 5 77.5 -122.5 82.5 -117.5 {name=k27 dir=inout}
B 5 77.5 -102.5 82.5 -97.5 {name=k28 dir=inout}
B 5 77.5 -82.5 82.5 -77.5 {name=k29 dir=inout}
B 5 77.5 -62.5 82.5 -57.5 {name=k30 dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=k31 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=k32 dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=k33 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=k34 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=k35 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=k36 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=k37 dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=k38 dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=k39 dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=k40 dir=inout}
B 5 77.5 157.5 82.5 162.5 {name=k41 dir=inout}
B 5 77.5 177.5 82.5 182.5 {name=k42 dir=inout}
B 5 77.5 197.5 82.5 202.5 {name=k43 dir=inout}
B 5 77.5 217.5 82.5 222.5 {name=k44 dir=inout}
B 5 77.5 237.5 82.5 242.5 {name=k45 dir=inout}
B 5 77.5 257.5 82.5 262.5 {name=k46 dir=inout}
B 5 77.5 277.5 82.5 282.5 {name=k47 dir=inout}
B 5 77.5 297.5 82.5 302.5 {name=k48 dir=inout}
B 5 77.5 317.5 82.5 322.5 {name=k49 dir=inout}
B 5 77.5 337.5 82.5 342.5 {name=k50 dir=inout}
B 5 77.5 357.5 82.5 362.5 {name=k51 dir=inout}
B 5 77.5 377.5 82.5 382.5 {name=k52 dir=inout}
B 5 77.5 397.5 82.5 402.5 {name=k53 dir=inout}
B 5 77.5 417.5 82.5 422.5 {name=k54 dir=inout}
B 5 77.5 437.5 82.5 442.5 {name=k55 dir=inout}
B 5 77.5 457.5 82.5 462.5 {name=k56 dir=inout}
B 5 77.5 477.5 82.5 482.5 {name=k57 dir=inout}
B 5 77.5 497.5 82.5 502.5 {name=k58 dir=inout}
B 5 77.5 517.5 82.5 522.5 {name=k59 dir=inout}
B 5 77.5 537.5 82.5 542.5 {name=k60 dir=inout}
B 5 77.5 557.5 82.5 562.5 {name=k61 dir=inout}
B 5 77.5 577.5 82.5 582.5 {name=k62 dir=inout}
B 5 77.5 597.5 82.5 602.5 {name=k63 dir=inout}
B 5 77.5 617.5 82.5 622.5 {name=b0 dir=inout}
B 5 77.5 637.5 82.5 642.5 {name=b1 dir=inout}
B 5 77.5 657.5 82.5 662.5 {name=b2 dir=inout}
B 5 77.5 677.5 82.5 682.5 {name=b3 dir=inout}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vb2 dir=in}
B 5 -82.5 -92.5 -77.5 -87.5 {name=d9 dir=in}
B 5 -82.5 -72.5 -77.5 -67.5 {name=d8 dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=d7 dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d6 dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=d5 dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=d4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=d3 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=d2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=d1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=d0 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=clk dir=in}
B 5 -2.5 -732.5 2.5 -727.5 {name=vddd dir=inout}
B 5 -2.5 727.5 2.5 732.5 {name=vss dir=inout}
T {outp} 55 -686 0 1 0.2 0.2 {}
T {outn} 55 -666 0 1 0.2 0.2 {}
T {k1} 55 -646 0 1 0.2 0.2 {}
T {k2} 55 -626 0 1 0.2 0.2 {}
T {k3} 55 -606 0 1 0.2 0.2 {}
T {k4} 55 -586 0 1 0.2 0.2 {}
T {k5} 55 -566 0 1 0.2 0.2 {}
T {k6} 55 -546 0 1 0.2 0.2 {}
T {k7} 55 -526 0 1 0.2 0.2 {}
T {k8} 55 -506 0 1 0.2 0.2 {}
T {k9} 55 -486 0 1 0.2 0.2 {}
T {k10} 55 -466 0 1 0.2 0.2 {}
T {k11} 55 -446 0 1 0.2 0.2 {}
T {k12} 55 -426 0 1 0.2 0.2 {}
T {k13} 55 -406 0 1 0.2 0.2 {}
T {k14} 55 -386 0 1 0.2 0.2 {}
T {k15} 55 -366 0 1 0.2 0.2 {}
T {k16} 55 -346 0 1 0.2 0.2 {}
T {k17} 55 -326 0 1 0.2 0.2 {}
T {k18} 55 -306 0 1 0.2 0.2 {}
T {k19} 55 -286 0 1 0.2 0.2 {}
T {k20} 55 -266 0 1 0.2 0.2 {}
T {k21} 55 -246 0 1 0.2 0.2 {}
T {k22} 55 -226 0 1 0.2 0.2 {}
T {k23} 55 -206 0 1 0.2 0.2 {}
T {k24} 55 -186 0 1 0.2 0.2 {}
T {k25} 55 -166 0 1 0.2 0.2 {}
T {k26} 55 -146 0 1 0.2 0.2 {}
T {k27} 55 -126 0 1 0.2 0.2 {}
T {k28} 55 -106 0 1 0.2 0.2 {}
T {k29} 55 -86 0 1 0.2 0.2 {}
T {k30} 55 -66 0 1 0.2 0.2 {}
T {k31} 55 -46 0 1 0.2 0.2 {}
T {k32} 55 -26 0 1 0.2 0.2 {}
T {k33} 55 -6 0 1 0.2 0.2 {}
T {k34} 55 14 0 1 0.2 0.2 {}
T {k35} 55 34 0 1 0.2 0.2 {}
T {k36} 55 54 0 1 0.2 0.2 {}
T {k37} 55 74 0 1 0.2 0.2 {}
T {k38} 55 94 0 1 0.2 0.2 {}
T {k39} 55 114 0 1 0.2 0.2 {}
T {k40} 55 134 0 1 0.2 0.2 {}
T {k41} 55 154 0 1 0.2 0.2 {}
T {k42} 55 174 0 1 0.2 0.2 {}
T {k43} 55 194 0 1 0.2 0.2 {}
T {k44} 55 214 0 1 0.2 0.2 {}
T {k45} 55 234 0 1 0.2 0.2 {}
T {k46} 55 254 0 1 0.2 0.2 {}
T {k47} 55 274 0 1 0.2 0.2 {}
T {k48} 55 294 0 1 0.2 0.2 {}
T {k49} 55 314 0 1 0.2 0.2 {}
T {k50} 55 334 0 1 0.2 0.2 {}
T {k51} 55 354 0 1 0.2 0.2 {}
T {k52} 55 374 0 1 0.2 0.2 {}
T {k53} 55 394 0 1 0.2 0.2 {}
T {k54} 55 414 0 1 0.2 0.2 {}
T {k55} 55 434 0 1 0.2 0.2 {}
T {k56} 55 454 0 1 0.2 0.2 {}
T {k57} 55 474 0 1 0.2 0.2 {}
T {k58} 55 494 0 1 0.2 0.2 {}
T {k59} 55 514 0 1 0.2 0.2 {}
T {k60} 55 534 0 1 0.2 0.2 {}
T {k61} 55 554 0 1 0.2 0.2 {}
T {k62} 55 574 0 1 0.2 0.2 {}
T {k63} 55 594 0 1 0.2 0.2 {}
T {b0} 55 614 0 1 0.2 0.2 {}
T {b1} 55 634 0 1 0.2 0.2 {}
T {b2} 55 654 0 1 0.2 0.2 {}
T {b3} 55 674 0 1 0.2 0.2 {}
T {vb2} -55 -116 0 0 0.2 0.2 {}
T {d9} -55 -96 0 0 0.2 0.2 {}
T {d8} -55 -76 0 0 0.2 0.2 {}
T {d7} -55 -56 0 0 0.2 0.2 {}
T {d6} -55 -36 0 0 0.2 0.2 {}
T {d5} -55 -16 0 0 0.2 0.2 {}
T {d4} -55 4 0 0 0.2 0.2 {}
T {d3} -55 24 0 0 0.2 0.2 {}
T {d2} -55 44 0 0 0.2 0.2 {}
T {d1} -55 64 0 0 0.2 0.2 {}
T {d0} -55 84 0 0 0.2 0.2 {}
T {clk} -55 104 0 0 0.2 0.2 {}
T {vddd} 0 -706 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 694 0 0 0.2 0.2 {hcenter=true}
T {@symname} -60 -735 0 0 0.25 0.25 {}
T {@name} -60 735 0 0 0.25 0.25 {}
