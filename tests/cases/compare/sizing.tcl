# a sizing file cut down to its predictions, for the comparison tests
set predicted {
    ss_hot_low {gm_half_ms 22.0 zin_100k_ohm 110.01 vn_10m_nv 3.0}
    ff_cold_high {pm_deg 60.0}
    ff_hot_high {idd_ma 2.5}
}
