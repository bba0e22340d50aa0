* ---------------------------------------------------------------------------
* coil.spice  lumped on-chip coil with series loss
* ---------------------------------------------------------------------------
* The series resistance is fixed at its value for quality factor q at f0,
* so the loss is exact at the band centre and only approximate elsewhere.

.subckt coil a b vss l=1n q=10 f0=5.2g cp=20f
lcoil  a      mid    {l}
rloss  mid    b      {2*3.141592653589793*f0*l/q}
xcpa   a      vss    cparasitic c={cp}
xcpb   b      vss    cparasitic c={cp}
.ends coil
