* korsense first integrator
.subckt integrator1_rc IINP IINN VG1P VG1N V1P V1N VSS
* loop coefficients, per side; the loop design script owns these values
.param r1 = 35.85k c1 = 5p rz1 = 11.69k

* res_high_po at w = 1 um is about 325 Ohm/um plus 380 Ohm of heads (tt)
.param lr1 = {(r1 - 380) / 324.8} lrz1 = {(rz1 - 380) / 324.8}
* MIM is 2 fF/um2 plus 0.15 fF/um of edge; C1 is four equal squares
.param side1 = {(sqrt(0.36 + 2 * c1 / 1e-15) - 0.6) / 4}

xr1p IINP VG1P VSS sky130_fd_pr__res_high_po w=1 l={lr1}
xr1n IINN VG1N VSS sky130_fd_pr__res_high_po w=1 l={lr1}
xrzp V1N zp VSS sky130_fd_pr__res_high_po w=1 l={lrz1}
xrzn V1P zn VSS sky130_fd_pr__res_high_po w=1 l={lrz1}
xc1p zp VG1P sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1} m=4
xc1n zn VG1N sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1} m=4

* wire load estimates
cwgp VG1P VSS 5f
cwgn VG1N VSS 5f
cwop V1P VSS 10f
cwon V1N VSS 10f
.ends integrator1_rc

.subckt integrator1 IINP IINN VG1P VG1N V1P V1N VOCM IB VDD VSS
xrc IINP IINN VG1P VG1N V1P V1N VSS integrator1_rc
xop VG1P VG1N V1P V1N VOCM IB VDD VSS opamp1
.ends integrator1
