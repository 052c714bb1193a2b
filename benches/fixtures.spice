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
