.subckt degeneration a b t0 t1 t2 t3 vss

* OUTER ARMS
* 30.1 kohm each (253.9 ohm/sq, 70 ohm a head at w = 0.5 um)
XR1 a c1 vss rppd w=0.5u l=59.09u
XR2 c3 b vss rppd w=0.5u l=59.09u

* CENTRE SEGMENTS
* c1 -2.31k- m -0.17k- c2 -4.54k- c3; bit 0 shorts c1 to c2, bit 1 shorts m to c3
* the shared 0.17 kohm makes bits 0 and 1 together add exactly three steps of conductance, not more
* the centre straddles the virtual ground, so wide switches and their junctions cost no phase
XR3 c1 m vss rppd w=1u l=8.82u
XR4 m c2 vss rppd w=2u l=1.10u
XR5 c2 c3 vss rppd w=1u l=17.59u
XM1 c1 t0 c2 vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=80.4u pd=80.4u
XM2 m t1 c3 vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=80.4u pd=80.4u

* PARALLEL LEGS
* bits 2 and 3 add 4 and 8 steps of conductance across the whole network
* each leg is split 1/6, 2/3, 1/6 with its switches between the pieces; an open leg leaves a sixth
* hanging on each source, whose capacitance equals the lead of the closed leg's distributed RC, so
* every code has the same phase (with the switches at the ends the closed legs added 0.9 deg of lead)
* switches 4 um and 8 um, so their on-resistance costs under 0.3 % of a leg at every corner
XR6 a l2a vss rppd w=0.5u l=145.87u
XM3 l2a t2 l2b vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XR8 l2b l2c vss rppd w=0.5u l=583.47u
XM4 l2c t2 l2d vss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XR9 l2d b vss rppd w=0.5u l=145.87u
XR7 a l3a vss rppd w=0.5u l=72.70u
XM5 l3a t3 l3b vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XR10 l3b l3c vss rppd w=0.5u l=290.79u
XM6 l3c t3 l3d vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.72u pd=10.72u
XR11 l3d b vss rppd w=0.5u l=72.70u
.ends degeneration
