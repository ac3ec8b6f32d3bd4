* stand-in for cap_array_large, for the caps bench tests: group A is share times group B's 1 pF
.subckt cap_array_large A B BOT
.param share=1
Ca A BOT {share * 1p}
Cb B BOT 1p
.ends cap_array_large
