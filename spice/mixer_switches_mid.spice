.subckt mixer_switches_mid OIP OIN OQP OQN RFMP RFMN LOM0 LOM90 LOM180 LOM270 VSS

* LOM0
XP0 RFMP LOM0 OIP VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot
XN0 RFMN LOM0 OIN VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot

* LOM90
XP90 RFMP LOM90 OQN VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot
XN90 RFMN LOM90 OQP VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot

* LOM180
XP180 RFMP LOM180 OIN VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot
XN180 RFMN LOM180 OIP VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot

* LOM270
XP270 RFMP LOM270 OQP VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot
XN270 RFMN LOM270 OQN VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48   $ 20 ohm at tt, 33 at ss_hot

.ends mixer_switches_mid
