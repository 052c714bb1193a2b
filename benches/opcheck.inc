* dilnac operating-point check (DR4), included in each bench's .control block
* The core (lna_core) is reached only through its ports and named nets, never
* its device names, so that the same check reads the extracted core (DR14):
* each mirror unit's current is the voltage across its source resistor (from
* the header's drain hN to the source sN) over r_unit, the same rppd at this corner and temperature from the deck's last
* instance xrunit (benches/fixtures.spice, eight in series across 1 V); I5 and
* I6 are the top level's ammeters at the core's ports s5p/s5n, s6p/s6n.
* The operating point, unless the bench has just taken it from its transient's
* first point (opcheck_start.inc, which sets opcheck_have_op).
if $?opcheck_have_op
else
  op
end
let r_unit = v(xrunit.top) / (-8 * i(v.xrunit.vr))
let i_m2p = (v(xdut.xcore.xcg.h2p_1) - v(xdut.xcore.xcg.s2p_1) + v(xdut.xcore.xcg.h2p_2) - v(xdut.xcore.xcg.s2p_2) + v(xdut.xcore.xcg.h2p_3) - v(xdut.xcore.xcg.s2p_3) + v(xdut.xcore.xcg.h2p_4) - v(xdut.xcore.xcg.s2p_4)) / r_unit
let i_m2n = (v(xdut.xcore.xcg.h2n_1) - v(xdut.xcore.xcg.s2n_1) + v(xdut.xcore.xcg.h2n_2) - v(xdut.xcore.xcg.s2n_2) + v(xdut.xcore.xcg.h2n_3) - v(xdut.xcore.xcg.s2n_3) + v(xdut.xcore.xcg.h2n_4) - v(xdut.xcore.xcg.s2n_4)) / r_unit
let i_m3p = (v(xdut.xcore.xcg.h3p) - v(xdut.xcore.xcg.s3p)) / r_unit
let i_m3n = (v(xdut.xcore.xcg.h3n) - v(xdut.xcore.xcg.s3n)) / r_unit
let i_m4p = (v(xdut.xcore.xng.h4p_s1_1) - v(xdut.xcore.xng.s4p_s1_1) + v(xdut.xcore.xng.h4p_s1_2) - v(xdut.xcore.xng.s4p_s1_2) + v(xdut.xcore.xng.h4p_s1_3) - v(xdut.xcore.xng.s4p_s1_3) + v(xdut.xcore.xng.h4p_s1_4) - v(xdut.xcore.xng.s4p_s1_4) + v(xdut.xcore.xng.h4p_s2_1) - v(xdut.xcore.xng.s4p_s2_1) + v(xdut.xcore.xng.h4p_s2_2) - v(xdut.xcore.xng.s4p_s2_2) + v(xdut.xcore.xng.h4p_s2_3) - v(xdut.xcore.xng.s4p_s2_3) + v(xdut.xcore.xng.h4p_s2_4) - v(xdut.xcore.xng.s4p_s2_4) + v(xdut.xcore.xng.h4p_s3_1) - v(xdut.xcore.xng.s4p_s3_1) + v(xdut.xcore.xng.h4p_s3_2) - v(xdut.xcore.xng.s4p_s3_2) + v(xdut.xcore.xng.h4p_s3_3) - v(xdut.xcore.xng.s4p_s3_3) + v(xdut.xcore.xng.h4p_s3_4) - v(xdut.xcore.xng.s4p_s3_4)) / r_unit
let i_m4n = (v(xdut.xcore.xng.h4n_s1_1) - v(xdut.xcore.xng.s4n_s1_1) + v(xdut.xcore.xng.h4n_s1_2) - v(xdut.xcore.xng.s4n_s1_2) + v(xdut.xcore.xng.h4n_s1_3) - v(xdut.xcore.xng.s4n_s1_3) + v(xdut.xcore.xng.h4n_s1_4) - v(xdut.xcore.xng.s4n_s1_4) + v(xdut.xcore.xng.h4n_s2_1) - v(xdut.xcore.xng.s4n_s2_1) + v(xdut.xcore.xng.h4n_s2_2) - v(xdut.xcore.xng.s4n_s2_2) + v(xdut.xcore.xng.h4n_s2_3) - v(xdut.xcore.xng.s4n_s2_3) + v(xdut.xcore.xng.h4n_s2_4) - v(xdut.xcore.xng.s4n_s2_4) + v(xdut.xcore.xng.h4n_s3_1) - v(xdut.xcore.xng.s4n_s3_1) + v(xdut.xcore.xng.h4n_s3_2) - v(xdut.xcore.xng.s4n_s3_2) + v(xdut.xcore.xng.h4n_s3_3) - v(xdut.xcore.xng.s4n_s3_3) + v(xdut.xcore.xng.h4n_s3_4) - v(xdut.xcore.xng.s4n_s3_4)) / r_unit
let i_m5p = i(v.xdut.vi5p)
let i_m5n = i(v.xdut.vi5n)
let i_m6p = i(v.xdut.vi6p)
let i_m6n = i(v.xdut.vi6n)
* a device's own value is read from the circuit as it is now: after a
* transient, opcheck_start.inc has taken it from the transient's first point
if $?opcheck_have_op
else
  let i_start = @n.xdut.xbias.xmst.nsg13_lv_nmos[ids]
end
let v_cmo = v(xdut.cmo)
let v_vcmref = v(xdut.vcmref)
let v_gp = v(xdut.xcore.gp)
let i_vdd = -i(vdd)
* the slices on, read from the core's enables (1 + en_s2 + en_s3), for the
* ranges that scale with them (DR9)
let n_on = 1 + (v(en_s2) gt 0.5*v(vdd)) + (v(en_s3) gt 0.5*v(vdd))
settype notype n_on r_unit i_m2p i_m2n i_m3p i_m3n i_m4p i_m4n i_m5p i_m5n i_m6p i_m6n v_cmo v_vcmref v_gp i_vdd
* judged by benches/opcheck.toml; rfmeas prints no figure when a rule fails
write op.raw n_on r_unit i_m2p i_m2n i_m3p i_m3n i_m4p i_m4n i_m5p i_m5n i_m6p i_m6n i_start v_cmo v_vcmref v_gp i_vdd
unset opcheck_have_op
