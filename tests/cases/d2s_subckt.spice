* A converter subcircuit in the form of vco_d2s, with a continuation line
.subckt vco_d2s vdd vss inp inn vbn hold out
xpairp amp inp tail vss sg13_lv_nmos w=2u l=0.2u ng=1
xpairn mirror inn tail vss sg13_lv_nmos w=2u l=0.2u ng=1
xdiode mirror mirror top vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmirror amp mirror top vdd sg13_lv_pmos w=4u l=0.13u ng=2
xtail tail vbn vss vss sg13_lv_nmos w=16u
+ l=0.5u ng=8 $ tail on the ring's bias
xholdp holdlow hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xholdn holdlow hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xheader top hold vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xcouple gate amp cap_cmim w=6u l=6u
xinvp sharp gate vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2
xinvn sharp gate foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xfoot foot holdlow vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xfeedback sharp gate vss rhigh w=0.5u l=17u
xoutp out sharp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xoutn out sharp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xwmirror mirror vss cparasitic c=2f
.ends vco_d2s
.subckt other a b
r1 a b 1k
.ends other
