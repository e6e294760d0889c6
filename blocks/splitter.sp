.subckt splitter in vg vcas out0 out1 out2 out3 out4 vss

* sixteen units, each with its own cascode
xunit0 d0 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58  $ wl 27 um2 keeps sigma vth near 0.65 mv
xcas0 out0 vcas d0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide and short for little vgs at full scale
xunit1 d1 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas1 out0 vcas d1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit2 d2 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas2 out0 vcas d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3 d3 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas3 out0 vcas d3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit4 d4 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas4 out0 vcas d4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit5 d5 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas5 out0 vcas d5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit6 d6 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas6 out0 vcas d6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit7 d7 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas7 out0 vcas d7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit8 d8 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas8 out1 vcas d8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit9 d9 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas9 out1 vcas d9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit10 d10 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas10 out1 vcas d10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit11 d11 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas11 out1 vcas d11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit12 d12 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas12 out2 vcas d12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit13 d13 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas13 out2 vcas d13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit14 d14 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas14 out3 vcas d14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit15 d15 vg in vss sky130_fd_pr__nfet_01v8 w=6 l=4.5 ad=1.740 as=1.740 pd=12.58 ps=12.58
xcas15 out4 vcas d15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
