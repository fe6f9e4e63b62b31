* hw_wdrv: bitline write driver of humwell
.subckt hw_wdrv WE DIN BL BLB VDDA VDD VSS

* LOCAL COMPLEMENTS
* the holders need WE and DIN inverted at VDD; minimum inverters, a few fF of gate each
xiwp WEB WE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiwn WEB WE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidp DINB DIN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xidn DINB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BL
* Every pull-up is an NMOS from VDDA with its gate at VDD, so each bitline reaches exactly
* VDDA and no path fights another. A 1 um switch is tens of microamperes at 0.45 V, far
* above the bit's forward-biased pull-up that a write overpowers.
xbl1 VDDA DIN BL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl2 VDDA WEB BL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl3 BL WE nbl VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbl4 nbl DINB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BLB
* restores BLB fast after the low storage node dumps its charge into it on a write of 0
xbb1 VDDA DINB BLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb2 VDDA WEB BLB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb3 BLB WE nbb VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbb4 nbb DIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hw_wdrv
