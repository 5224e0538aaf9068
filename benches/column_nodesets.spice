* column_nodesets: starting levels of the analog nets of Xcol for the first Newton solve
* column_levels.spice sets them from a first op with the register in reset. The whole column
* then converges at once with the register released. Without them ngspice goes on to gmin
* stepping, whose first steps pull every latch of the register to ground and lose its nodesets.
* The op-amp's inner nets are named as its schematic and layout label them.
.param level_ibias=0.7 level_col={vdd - 0.3} level_sn=0.5 level_vo=0.5 level_vo_amp=0.5 level_out=0.85
.param level_fd={vdd - 0.1} level_sf={vdd - 0.3} level_vbn=0.7 level_d1={vdd - 0.8} level_d2={vdd - 0.7} level_load_ncas=0.2
.param level_load_vcas=0.9 level_load_pref={vdd - 0.9} level_dac_vbu=0.75 level_amp_tail=0.4 level_amp_vcas={vdd - 0.9} level_amp_x1={vdd - 1.15}
.param level_amp_x2={vdd - 1.15} level_amp_y1={vdd - 1.1} level_amp_y2={vdd - 1.1} level_amp_vbs=0.7 level_amp_vbm=0.7 level_amp_mz={vdd - 0.7}
.nodeset v(ibias)={level_ibias} v(col)={level_col} v(sn)={level_sn} v(vo)={level_vo}
.nodeset v(vo_amp)={level_vo_amp} v(out)={level_out} v(fd)={level_fd} v(sf)={level_sf}
.nodeset v(xcol.xanalog.vbn)={level_vbn} v(xcol.xanalog.d1)={level_d1} v(xcol.xanalog.d2)={level_d2} v(xcol.xanalog.xload.ncas)={level_load_ncas}
.nodeset v(xcol.xanalog.xload.vcas)={level_load_vcas} v(xcol.xanalog.xload.pref)={level_load_pref} v(xcol.xanalog.xdac.vbu)={level_dac_vbu} v(xcol.xanalog.xamp.tail)={level_amp_tail}
.nodeset v(xcol.xanalog.xamp.vcas)={level_amp_vcas} v(xcol.xanalog.xamp.x1)={level_amp_x1} v(xcol.xanalog.xamp.x2)={level_amp_x2} v(xcol.xanalog.xamp.y1)={level_amp_y1}
.nodeset v(xcol.xanalog.xamp.y2)={level_amp_y2} v(xcol.xanalog.xamp.vbs)={level_amp_vbs} v(xcol.xanalog.xamp.vbm)={level_amp_vbm} v(xcol.xanalog.xamp.mz)={level_amp_mz}
