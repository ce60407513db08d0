* stand-in loads for bias outputs whose block is not in the run
XMload_csa ib_csa_load ib_csa_load vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_shp ib_shp_load ib_shp_load vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_amp ib_amp_load ib_amp_load vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMload_buf ib_buf_load ib_buf_load vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
