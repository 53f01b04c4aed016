* StrongARM comparator with signal and reference pairs, static inputs and a set-reset latch

.subckt comparator INP INN REFP REFN CLK OUT OUTB VDD VSS

* input pairs
* No tail switch. The sources sit on VSS and the devices conduct in both phases, so no channel
* forms or collapses at the clock edge. A clocked tail pulled over 100 mV of kickback onto the
* signal lines, while the decoupled taps saw none. W 1, L 4 gives 4 um2 for an estimated
* 2.5 mV of Vth sigma and about 5 uA per device at tt (Vgs 0.95 V). At L 8 the latch could
* not pull its winning side down through the inputs and often kept its old state.
XMINP XL INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREFN XL REFN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINN XR INN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMREFP XR REFP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regenerative latch
* 3 um2 NMOS, because their offset reaches the input divided only by the small gain of the
* static input stage. At 1 um2 the outer trip points had 9.4 mV of sigma at ss_cold, and larger
* input devices did not help. Weak L 1 PMOS at the same ratio, so the NMOS side, which can only
* sink what the inputs carry, still wins.
XMNL OL OR XL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNR OR OL XR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPL OL OR VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMPR OR OL VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=1 ad=0.731 as=0.731 pd=5.62 ps=5.62

* precharge
* The XL and XR devices also carry the input current while CLK is low.
XMPCOL OL CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPCOR OR CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPCXL XL CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPCXR XR CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* set-reset latch
* Ratioed, with PMOS set and reset devices that are off in reset. A NAND latch loaded OL and
* OR with an on NMOS gate whose charge followed the stored state, and that gave the
* comparator tens of mV of hysteresis. The L 2 keeper NMOS lose to the W 1.5 PMOS at ss_cold.
XMSET OUT OL VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRESET OUTB OR VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMKPO OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKNO OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKPB OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMKNB OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
