* lvlshift
.subckt lvlshift VDD VDDL VSS in out outb

* input inverter, logic domain
xinvn inb in VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum device
xinvp inb in VDDL VDDL sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ 2x width for equal edges

* cross-coupled latch
xpull1 n1 in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ overpowers the latch PFET at 1.62 V gate drive, ss cold
xpull2 n2 inb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as xpull1
xlatch1 n1 n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak and long, so the pull-down wins
xlatch2 n2 n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same as xlatch1

* output inverters
xoutn out n1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives a few gates
xoutp out n1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2x for the weaker PFET
xoutbn outb n2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xoutn
xoutbp outb n2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as xoutp
.ends lvlshift
