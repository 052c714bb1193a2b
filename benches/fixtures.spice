* dilnac bench fixtures: differential source, input chokes, PGA load
* srcdiff: 100 ohm differential source, centre at vss; emfd sets the
* differential EMF (+v/2, -v/2), emfc the common-mode EMF
.subckt srcdiff emfd emfc inp inn vss
esp sp vss vol='0.5*v(emfd,vss) + v(emfc,vss)'
esn sn vss vol='-0.5*v(emfd,vss) + v(emfc,vss)'
* noiseless: rfmeas takes the source's own noise at 290 K
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
.ends srcdiff
* choke: off-chip RF choke of a pin, Q = 30 at 48 MHz (more loss above: conservative)
.subckt choke pin vss
lch pin vss 1u
rch pin vss 9.05k
.ends choke
* pgaload: the RF PGA's common-source input; vpga, its own supply, is not
* counted in the LNA's power
.subckt pgaload outp outn vpga vss
xmp dp outp vss vss sg13_lv_nmos w=20u l=0.13u ng=10
xmn dn outn vss vss sg13_lv_nmos w=20u l=0.13u ng=10
rdp vpga dp 300
rdn vpga dn 300
.ends pgaload
*
* srcfloat: the same 100 ohm differential source with its centre open, as a
* balun secondary without a centre tap (DR11): common-mode current has only
* the chokes to ground. emfc and vss are unused; the ports match srcdiff's.
.subckt srcfloat emfd emfc inp inn vss
esp sp ctr vol='0.5*v(emfd,vss)'
esn sn ctr vol='-0.5*v(emfd,vss)'
rsp sp inp 50 noisy=0
rsn sn inn 50 noisy=0
.ends srcfloat
*
* runit: the unit source resistor of the core's mirrors (rppd w=2u l=2.2u,
* about 300 ohm) at the run's corner and temperature, for opcheck.inc, which
* reads each mirror unit's current from the voltage across its resistor: the
* core is reached only through its ports and named nets (DR14). Eight in
* series across a fixed 1 V, 0.125 V each like a unit's 0.12 V (the rppd's
* value moves a few ppm with its bias), averaging their own mismatch draws
* to about 0.6 %. Each deck places it as its LAST instance line: the kit
* draws mismatch in netlist order, so every earlier draw stays as it was.
.subckt runit vss
vr top vss dc 1
xr1 top r1 vss rppd w=2u l=2.2u
xr2 r1 r2 vss rppd w=2u l=2.2u
xr3 r2 r3 vss rppd w=2u l=2.2u
xr4 r3 r4 vss rppd w=2u l=2.2u
xr5 r4 r5 vss rppd w=2u l=2.2u
xr6 r5 r6 vss rppd w=2u l=2.2u
xr7 r6 r7 vss rppd w=2u l=2.2u
xr8 r7 vss vss rppd w=2u l=2.2u
.ends runit
*
* modeset: the core's gain-mode controls as the control block drives them,
* each a level at vdd through 1 kohm (the block's output stage): mode is the
* number of slices on, 3 high (the default of every bench), 2 mid, 1 low;
* the move pulses chg_s2 and chg_s3 held low. The levels follow vdd, as the
* block's supply does (the startup bench ramps it).
.subckt modeset vdd en_s2 en_s3 chg_s2 chg_s3 vss mode=3
e2 l2 vss vdd vss {mode > 1.5}
e3 l3 vss vdd vss {mode > 2.5}
r2 l2 en_s2 1k
r3 l3 en_s3 1k
rc2 vss chg_s2 1k
rc3 vss chg_s3 1k
.ends modeset
*
* cunit: the unit bypass MIM of the core's mirrors (cap_cmim 10.7 x 45.25 um) at
* the run's corner, driven alone by 1 V AC, for the modes bench, which reads
* each mirror unit's RF current from its source node (its resistor's and its
* MIM's currents). Placed after runit, so the draws above hold.
.subckt cunit vss
vc top vss dc 0 ac 1
xc top vss cap_cmim w=10.7u l=45.25u
.ends cunit
