[cap_example]
substrate = 0
well = 0
