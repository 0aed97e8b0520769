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
* each leg is split 1/6, 2/3, 1/6 with its switches between the pieces; an open leg leaves a sixth
* hanging on each source, whose capacitance matches the lead of a closed leg's distributed RC, so
* every code has about the same phase (with the switches at the ends a closed leg led by up to 0.7 deg)
* the pieces are 0.55 um shorter in all than the one-piece leg, for their four extra heads
XR6 a l2a vss rppd w=0.5u l=101.46u
XM3 l2a t2 l2b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR8 l2b l2c vss rppd w=0.5u l=405.83u
XM4 l2c t2 l2d vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR9 l2d b vss rppd w=0.5u l=101.46u
XR7 a l3a vss rppd w=0.5u l=50.54u
XM5 l3a t3 l3b vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR10 l3b l3c vss rppd w=0.5u l=202.17u
XM6 l3c t3 l3d vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR11 l3d b vss rppd w=0.5u l=50.54u
.ends degeneration
