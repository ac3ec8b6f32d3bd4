[mirror_example]
substrate = 1
well = 0
