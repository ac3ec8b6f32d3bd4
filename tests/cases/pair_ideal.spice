* stand-in for diff_pair_large, for the pair bench tests: two ideal transconductors of 100 uS, with a source of
* offset_v in series with the gate of side A, so the offset at balance is exactly offset_v
.subckt diff_pair_large DA DB GA GB S B
.param offset_v=0
Voffset GA GAI {offset_v}
Ga DA S GAI S 100u
Gb DB S GB S 100u
.ends diff_pair_large
