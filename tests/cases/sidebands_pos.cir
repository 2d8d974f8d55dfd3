* Unequal tones and sidebands, as given
.param sign=1 f1=20e6 f2=30e6 c1=0.1 c2=0.05 cl=1e-4 cu=3e-4
.param step={200e-9/16384} stop=400e-9
.include sidebands.inc
.end
