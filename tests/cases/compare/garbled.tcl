set predicted {
    ss_hot_low {gm_half_ms 22.0
