# sampling source only, for the map bench tests
cscg_sampler {source {model sg13_lv_nmos w 1.24 l 1.00 nf 1}}
