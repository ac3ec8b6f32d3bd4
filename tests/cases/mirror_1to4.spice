* reference netlist of a 1:4 mirror: two rows, each with two dummies, one input and four output units
.subckt mirror_large IN OUT S B
XM1 S S S B sg13_hv_nmos w=5.84u l=10u ng=2
XM2 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM3 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM4 IN IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM5 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM6 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM7 S S S B sg13_hv_nmos w=5.84u l=10u ng=2
XM8 S S S B sg13_hv_nmos w=5.84u l=10u ng=2
XM9 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM10 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM11 IN IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM12 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM13 OUT IN S B sg13_hv_nmos w=5.84u l=10u ng=2
XM14 S S S B sg13_hv_nmos w=5.84u l=10u ng=2
.ends
