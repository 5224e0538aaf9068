* column_levels: after a first op with the register in reset, the levels of column_nodesets
* taken from it, the register released at gains 1 and 8, and the circuit reloaded for a second op
* Needs deck_gain, which register_mode.spice sets.
alterparam level_ibias = $&v(ibias)
alterparam level_col = $&v(col)
alterparam level_sn = $&v(sn)
alterparam level_vo = $&v(vo)
alterparam level_vo_amp = $&v(vo_amp)
alterparam level_out = $&v(out)
alterparam level_fd = $&v(fd)
alterparam level_sf = $&v(sf)
alterparam level_vbn = $&v(xcol.xanalog.vbn)
alterparam level_d1 = $&v(xcol.xanalog.d1)
alterparam level_d2 = $&v(xcol.xanalog.d2)
alterparam level_load_ncas = $&v(xcol.xanalog.xload.ncas)
alterparam level_load_vcas = $&v(xcol.xanalog.xload.vcas)
alterparam level_load_pref = $&v(xcol.xanalog.xload.pref)
alterparam level_dac_vbu = $&v(xcol.xanalog.xdac.vbu)
alterparam level_amp_tail = $&v(xcol.xanalog.xamp.tail)
alterparam level_amp_vcas = $&v(xcol.xanalog.xamp.vcas)
alterparam level_amp_x1 = $&v(xcol.xanalog.xamp.x1)
alterparam level_amp_x2 = $&v(xcol.xanalog.xamp.x2)
alterparam level_amp_y1 = $&v(xcol.xanalog.xamp.y1)
alterparam level_amp_y2 = $&v(xcol.xanalog.xamp.y2)
alterparam level_amp_vbs = $&v(xcol.xanalog.xamp.vbs)
alterparam level_amp_vbm = $&v(xcol.xanalog.xamp.vbm)
alterparam level_amp_mz = $&v(xcol.xanalog.xamp.mz)
if deck_gain <> 4
  alterparam register_held = 0
end
reset
