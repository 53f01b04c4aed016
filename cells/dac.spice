* Feedback DAC: unit array, eight switch cells and the common-mode sinks

.subckt dac SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 CLK IDACP IDACN GATE CAS ISINK VDD VSS

xarray src0 src1 src2 src3 src4 src5 src6 src7 GATE CAS VDD dac_array

xcell0 SEL0 CLK CAS IDACP IDACN src0 VDD VSS dac_cell
xcell1 SEL1 CLK CAS IDACP IDACN src1 VDD VSS dac_cell
xcell2 SEL2 CLK CAS IDACP IDACN src2 VDD VSS dac_cell
xcell3 SEL3 CLK CAS IDACP IDACN src3 VDD VSS dac_cell
xcell4 SEL4 CLK CAS IDACP IDACN src4 VDD VSS dac_cell
xcell5 SEL5 CLK CAS IDACP IDACN src5 VDD VSS dac_cell
xcell6 SEL6 CLK CAS IDACP IDACN src6 VDD VSS dac_cell
xcell7 SEL7 CLK CAS IDACP IDACN src7 VDD VSS dac_cell

xsink IDACP IDACN ISINK VSS dac_sink

* Wire load estimates. The unit outputs have none, because the drawn array's extraction
* carries their wiring; the gate and cascode lines still run to the bias bank and the cells.
cgate GATE VSS 10f
ccas CAS VSS 10f
cclk CLK VSS 10f
cdacp IDACP VSS 10f
cdacn IDACN VSS 10f
cisink ISINK VSS 5f

.ends dac
