# layout measures shared by the arrays and their layout modules, in nm

DUMMY = "x"
SOURCE = "S"
TRACK = 500
TAP_HEIGHT = 1000
TAP_CLEARANCE = 1000
SIDE = 1000
BAR = 300
VIA_REACH = 145
