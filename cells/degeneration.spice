.subckt degeneration a b t0 t1 t2 t3 vss

* OUTER ARMS
* 21.45 kohm each (253.9 ohm/sq, 70 ohm a head at w = 0.5 um)
XR1 a c1 vss rppd w=0.5u l=42.0u
XR2 c3 b vss rppd w=0.5u l=42.0u

* CENTRE SEGMENTS
* c1 -1.69k- m -0.13k- c2 -3.33k- c3; bit 0 shorts c1 to c2, bit 1 shorts m to c3
* the shared 0.13 kohm makes bits 0 and 1 together add exactly three steps of conductance, not more
* the centre straddles the virtual ground, so wide switches and their junctions cost no phase
XR3 c1 m vss rppd w=1u l=6.39u
XR4 m c2 vss rppd w=2u l=0.73u
XR5 c2 c3 vss rppd w=1u l=12.82u
XM1 c1 t0 c2 vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=80.4u pd=80.4u
XM2 m t1 c3 vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=80.4u pd=80.4u

* PARALLEL LEGS
* bits 2 and 3 add 4 and 8 steps of conductance across the whole network
* a switch at each end lets an open leg float, so its capacitance leaves the source nodes
XM3 a t2 l2a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR6 l2a l2b vss rppd w=0.5u l=609.3u
XM4 l2b t2 b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 a t3 l3a vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR7 l3a l3b vss rppd w=0.5u l=303.8u
XM6 l3b t3 b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends degeneration
