* the stand-in's own parameters: only the reference resistor
.param rref=1620
