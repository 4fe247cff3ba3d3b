.subckt follower_quad IIP IIN IQP IQN OIP OIN OQP OQN NBIAS VDD VSS

* FOLLOWERS
* Each follower sits in its own p-well over deep n-well with the body on the
* source, which removes the body effect and the bulk-to-substrate noise.
XFIP VDD IIP OIP OIP sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset
XFIN VDD IIN OIN OIN sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset
XFQP VDD IQP OQP OQP sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset
XFQN VDD IQN OQN OQN sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ gm and area for noise and offset

* P-WELL TO DEEP N-WELL JUNCTIONS
XDIP OIP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1250 perim=148   $ 26 x 48 um p-well
XDIN OIN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1250 perim=148   $ 26 x 48 um p-well
XDQP OQP VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1250 perim=148   $ 26 x 48 um p-well
XDQN OQN VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=1250 perim=148   $ 26 x 48 um p-well

* CURRENT SINKS
XSIP OIP NBIAS TIP VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match
XSIN OIN NBIAS TIN VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match
XSQP OQP NBIAS TQP VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match
XSQN OQN NBIAS TQN VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.5 nf=100 ad=145 as=147.9 pd=1029 ps=1049.58   $ wide for low Vdsat and match

* SINK DEGENERATION
XRIP TIP VSS VSS sky130_fd_pr__res_high_po w=100 l=3   $ 14 ohm, 35 mV drop
XRIN TIN VSS VSS sky130_fd_pr__res_high_po w=100 l=3   $ 14 ohm, 35 mV drop
XRQP TQP VSS VSS sky130_fd_pr__res_high_po w=100 l=3   $ 14 ohm, 35 mV drop
XRQN TQN VSS VSS sky130_fd_pr__res_high_po w=100 l=3   $ 14 ohm, 35 mV drop

* ESTIMATED WIRE LOAD
CWIP OIP VSS 20f
CWIN OIN VSS 20f
CWQP OQP VSS 20f
CWQN OQN VSS 20f
CWB NBIAS VSS 30f

.ends follower_quad
