* the disable bench's pull resistor from Z to the rail opposite its driven level (ohms)
.param pull_ohms = 10k