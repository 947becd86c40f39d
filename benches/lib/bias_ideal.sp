* Bench fixture, not a block: an ideal stand-in for the bias block's vbn output, for block benches that run
* without cells/bias.sp. It sets vbn so that a unit tail (docs/blocks.md, "Tails") carries i_unit.
* Reference leg: i_unit into a diode-connected unit tail; an ideal follower (E1) drives vbn so that
* no tail's base current loads the reference.
.subckt bias_ideal vbn VDD VSS i_unit=0.5m
I1 VDD_HI nref {i_unit}
VHI VDD_HI VSS 2.5
XQ nref nref ne VSS npn13G2 Nx=1
XRE ne ns VSS rppd w=1u l=2u
XMS ns VDD VSS VSS sg13_lv_nmos w=4u l=0.13u
E1 vbn VSS nref VSS 1
.ends bias_ideal
