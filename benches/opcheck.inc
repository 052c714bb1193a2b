* dilnac operating-point check (DR4), included in each bench's .control block
op
let i_m2p = @n.xdut.xcg.xm2p_1.nsg13_lv_pmos[ids] + @n.xdut.xcg.xm2p_2.nsg13_lv_pmos[ids] + @n.xdut.xcg.xm2p_3.nsg13_lv_pmos[ids] + @n.xdut.xcg.xm2p_4.nsg13_lv_pmos[ids]
let i_m2n = @n.xdut.xcg.xm2n_1.nsg13_lv_pmos[ids] + @n.xdut.xcg.xm2n_2.nsg13_lv_pmos[ids] + @n.xdut.xcg.xm2n_3.nsg13_lv_pmos[ids] + @n.xdut.xcg.xm2n_4.nsg13_lv_pmos[ids]
let i_m4p = @n.xdut.xng.xm4p_s1_1.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s1_2.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s1_3.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s1_4.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s2_1.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s2_2.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s2_3.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s2_4.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s3_1.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s3_2.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s3_3.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4p_s3_4.nsg13_lv_pmos[ids]
let i_m4n = @n.xdut.xng.xm4n_s1_1.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s1_2.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s1_3.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s1_4.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s2_1.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s2_2.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s2_3.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s2_4.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s3_1.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s3_2.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s3_3.nsg13_lv_pmos[ids] + @n.xdut.xng.xm4n_s3_4.nsg13_lv_pmos[ids]
let i_m6p = @n.xdut.xcs.xm6p_s1.nsg13_lv_pmos[ids] + @n.xdut.xcs.xm6p_s2.nsg13_lv_pmos[ids] + @n.xdut.xcs.xm6p_s3.nsg13_lv_pmos[ids]
let i_m6n = @n.xdut.xcs.xm6n_s1.nsg13_lv_pmos[ids] + @n.xdut.xcs.xm6n_s2.nsg13_lv_pmos[ids] + @n.xdut.xcs.xm6n_s3.nsg13_lv_pmos[ids]
let i_m5p = @n.xdut.xcs.xm5p_s1_1.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s1_2.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s1_3.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s1_4.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s1_5.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s1_6.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s1_7.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s1_8.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_1.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_2.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_3.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_4.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_5.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_6.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_7.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s2_8.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_1.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_2.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_3.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_4.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_5.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_6.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_7.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5p_s3_8.nsg13_lv_nmos[ids]
let i_m5n = @n.xdut.xcs.xm5n_s1_1.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s1_2.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s1_3.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s1_4.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s1_5.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s1_6.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s1_7.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s1_8.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_1.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_2.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_3.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_4.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_5.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_6.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_7.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s2_8.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_1.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_2.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_3.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_4.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_5.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_6.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_7.nsg13_lv_nmos[ids] + @n.xdut.xcs.xm5n_s3_8.nsg13_lv_nmos[ids]
let i_start = @n.xdut.xbias.xmst.nsg13_lv_nmos[ids]
let v_cmo = v(xdut.cmo)
let v_vcmref = v(xdut.vcmref)
let v_gp = v(xdut.gp)
let i_vdd = -i(vdd)
settype notype v_cmo v_vcmref v_gp i_vdd
* judged by benches/opcheck.toml; rfmeas prints no figure when a rule fails
write op.raw i_m2p i_m2n i_m4p i_m4n i_m5p i_m5n i_m6p i_m6n i_start v_cmo v_vcmref v_gp i_vdd
