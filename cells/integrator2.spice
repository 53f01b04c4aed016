* korsense second integrator
.subckt integrator2_rc V1P V1N VG2P VG2N V2P V2N VSS
* loop coefficients, per side; the loop design script owns these values
.param r2 = 51.25k c2 = 2p rz2 = 86.3k

* res_high_po at w = 1 um is about 325 Ohm/um plus 380 Ohm of heads (tt)
.param lr2 = {(r2 - 380) / 324.8} lrz2 = {(rz2 - 380) / 324.8}
* MIM is 2 fF/um2 plus 0.15 fF/um of edge
.param side2 = {(sqrt(0.36 + 8 * c2 / 1e-15) - 0.6) / 4}

xr2p V1P VG2P VSS sky130_fd_pr__res_high_po w=1 l={lr2}
xr2n V1N VG2N VSS sky130_fd_pr__res_high_po w=1 l={lr2}
xrzp V2N zp VSS sky130_fd_pr__res_high_po w=1 l={lrz2}
xrzn V2P zn VSS sky130_fd_pr__res_high_po w=1 l={lrz2}
xc2p zp VG2P sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}
xc2n zn VG2N sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}

* wire load estimates
cwgp VG2P VSS 5f
cwgn VG2N VSS 5f
cwop V2P VSS 10f
cwon V2N VSS 10f
.ends integrator2_rc

.subckt integrator2 V1P V1N V2P V2N VOCM IB VDD VSS
xrc V1P V1N VG2P VG2N V2P V2N VSS integrator2_rc
xop VG2P VG2N V2P V2N VOCM IB VDD VSS opamp2
.ends integrator2
