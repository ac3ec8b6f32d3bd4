* stand-in for mirror_large, for the mirror bench tests: the input current flows through 10 kOhm and the output
* draws exactly copy times it, whatever its voltage
.subckt mirror_large IN OUT S B
.param copy=4
Vsense IN D 0
Rdiode D S 10k
Fcopy OUT S Vsense {copy}
.ends mirror_large
