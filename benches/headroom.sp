* dilnac headroom record: M1's room Vds1 - Vdsat1 on the schematic (not a
* sign-off bench: make headroom runs it with --schematic, since it reads the
* devices' own operating-point values, which the extracted core renumbers)
.include ../cells/lna.spice
.include fixtures.spice
.param vdd=1.2
* gain mode: the number of slices on, 3 high (default), 2 mid, 1 low
.param mode=3
vdd vdd 0 {vdd}
vpga vpga 0 {vdd}
xdut vdd 0 inp inn outp outn en_s2 en_s3 chg_s2 chg_s3 lna
xmode vdd en_s2 en_s3 chg_s2 chg_s3 0 modeset mode={mode}
.include nodeset.inc
xsrc emfd emfc inp inn 0 srcdiff
vsd emfd 0 dc 0
vsc emfc 0 dc 0
xchp inp 0 choke
xchn inn 0 choke
xload outp outn vpga 0 pgaload
xrunit 0 runit
.option method=gear reltol=1e-4
.control
.include opcheck.inc
* PSP's vsat is Vds - Vdss, its own saturation margin; the least over the 16
* instances of M1 (eight a half)
let room = 1
let vds = 0
let vdss = 0
if @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1p_2.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_2.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_2.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_2.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1p_3.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_3.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_3.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_3.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1p_4.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_4.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_4.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_4.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1p_5.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_5.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_5.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_5.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1p_6.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_6.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_6.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_6.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1p_7.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_7.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_7.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_7.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1p_8.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1p_8.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1p_8.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1p_8.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_1.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_1.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_1.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_1.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_2.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_2.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_2.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_2.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_3.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_3.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_3.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_3.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_4.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_4.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_4.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_4.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_5.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_5.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_5.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_5.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_6.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_6.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_6.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_6.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_7.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_7.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_7.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_7.nsg13_lv_nmos[vdss]
end
if @n.xdut.xcore.xcg.xm1n_8.nsg13_lv_nmos[vsat] < room
  let room = @n.xdut.xcore.xcg.xm1n_8.nsg13_lv_nmos[vsat]
  let vds = @n.xdut.xcore.xcg.xm1n_8.nsg13_lv_nmos[vds]
  let vdss = @n.xdut.xcore.xcg.xm1n_8.nsg13_lv_nmos[vdss]
end
let vov = @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[vgs] - @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[vth]
let gmgds = @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[gm] / @n.xdut.xcore.xcg.xm1p_1.nsg13_lv_nmos[gds]
settype notype room vds vdss vov gmgds
write headroom.raw room vds vdss vov gmgds
.endc
.end
