* Deliberate test case: GP to VSS is 3.5 fF more than GN to VSS, which tools/gate_symmetry.py must reject
.subckt af_ota VDD VSS GP GN OUTP OUTN O1P O1N MP MN CMC IB_N IB_P
X0 O1P GP tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=5
X1 tail GN O1N tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=5
X2 tail IB_N VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=8
C0 GP O1P 34.1538f
C1 GN O1N 34.1421f
C2 GP tail 64.1612f
C3 tail GN 64.1609f
C4 GP O1N 0.142f
C5 O1P GN 0.15f
C6 GP GN 1.1889f
C7 GP VSS 30.0f $ **FLOATING
C8 GP VSS 21.05f
C9 GN VSS 47.55f $ **FLOATING
.ends
