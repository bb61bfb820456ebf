.param lv_nmos_scale = 1.0
