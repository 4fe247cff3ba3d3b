.subckt follower_quad IIP IIN IQP IQN OIP OIN OQP OQN NBIAS VDD VSS

* FOLLOWERS
* Each follower sits in its own p-well over deep n-well with the body on the
* source, which removes the body effect and the bulk-to-substrate noise.
XFIP VDD IIP OIP OIP sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset
XFIN VDD IIN OIN OIN sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset
XFQP VDD IQP OQP OQP sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset
XFQN VDD IQN OQN OQN sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset

* CURRENT SINKS
XSIP OIP NBIAS TIP VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match
XSIN OIN NBIAS TIN VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match
XSQP OQP NBIAS TQP VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match
XSQN OQN NBIAS TQN VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match

* SINK DEGENERATION
* Seventeen 5.73 um strips a sink, the generator's widest, give the 14 ohm
* (35 mV) of one 100 um strip. Each strip is its own instance so that each
* keeps its own mismatch draw.
XRIP1 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91   $ 238 ohm, 17 in parallel
XRIP2 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP3 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP4 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP5 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP6 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP7 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP8 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP9 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP10 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP11 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP12 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP13 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP14 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP15 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP16 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIP17 TIP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN1 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91   $ 238 ohm, 17 in parallel
XRIN2 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN3 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN4 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN5 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN6 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN7 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN8 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN9 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN10 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN11 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN12 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN13 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN14 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN15 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN16 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRIN17 TIN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP1 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91   $ 238 ohm, 17 in parallel
XRQP2 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP3 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP4 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP5 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP6 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP7 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP8 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP9 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP10 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP11 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP12 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP13 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP14 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP15 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP16 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQP17 TQP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN1 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91   $ 238 ohm, 17 in parallel
XRQN2 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN3 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN4 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN5 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN6 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN7 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN8 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN9 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN10 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN11 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN12 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN13 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN14 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN15 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN16 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91
XRQN17 TQN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.91

.ends follower_quad
