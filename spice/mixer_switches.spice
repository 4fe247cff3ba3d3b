.subckt mixer_switches OIP OIN OQP OQN RFP RFN LO0 LO90 LO180 LO270 VSS

* LO0
XP0 RFP LO0 OIP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold
XN0 RFN LO0 OIN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold

* LO90
XP90 RFP LO90 OQN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold
XN90 RFN LO90 OQP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold

* LO180
XP180 RFP LO180 OIN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold
XN180 RFN LO180 OIP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold

* LO270
XP270 RFP LO270 OQP VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold
XN270 RFN LO270 OQN VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38   $ 11 ohm at tt, 16 at ss_cold

.ends mixer_switches
