# design choices of the TIA that are not specification

set topology recycling
set mirror_ratio 3
set finger 5
set wiring_farad 50e-15

# lengths of the device groups (um)
set length {input 0.26 mirror 1.0 cascode 0.5 sink 0.5 tail 2.0}

# searched, every combination
set search {
    mirrored_fingers {128 144 160}
    split {2.0 2.25}
    mirrored_tail {30 31 32 33}
    tail_voltage {0.24 0.26 0.28}
    mirror_density {0.7e-6 1.0e-6}
}

# current densities at which the other groups are drawn (A/um)
set density {cascode 0.3e-6 nmos_cascode 2.0e-6 nmos_bias 0.8e-6 sink 1.0e-6}

# compensation, searched after the core for the points that meet every row
set compensation {
    c2_units {6 7 8 9 10}
    feedback_side {50 55 60 65 70 75}
}

# the tool's own margins on the predicted rows
set margins {zin_100k 0.05 supply_current 0.015 dc_gain 3.0 phase_margin 3.0 noise_10m 0.05 zin_ratio 1.0 saturation 0.050}

# The cascode under each mirror diode shares the diode's VSG with it, which
# at the hot corners is less than both saturation voltages and 100 mV for
# every mirror size that leaves headroom at ss_hot_low, so it is not held to
# the 50 mV margin; where it leaves saturation (ff_hot_high) the mirror ratio
# falls, at a corner where Zin does not bind.
set saturation_exceptions {Mcb1 Mcb2}

# Diodes keep VDS = VGS and cannot leave saturation, but in weak inversion
# at 125 C the model's vdss comes within 50 mV of their VGS, so they are
# held only to a positive margin.
set diodes {Mr Mq2 Mpd Mbn Mv Md Mla Mlb}

# devices that the tool does not size
# Csu keeps the start-up node su the dominant pole of the start-up loop,
# which without it oscillated near 2.3 MHz on the extracted block at
# ss_cold_low while the supply rose.
set fixed {
    Mr   {cell tia type sg13_lv_nmos w 15 l 2 ng 3 m 1}
    Mb1  {cell tia type sg13_lv_nmos w 15 l 2 ng 3 m 1}
    Mb2  {cell tia type sg13_lv_nmos w 15 l 2 ng 3 m 1}
    Mct  {cell tia type sg13_lv_nmos w 30 l 2 ng 6 m 4}
    Mq1  {cell tia type sg13_lv_pmos w 5 l 0.86 ng 1 m 1}
    Mq2  {cell tia type sg13_lv_pmos w 50 l 0.36 ng 10 m 1}
    Mpd  {cell tia type sg13_lv_pmos w 15 l 0.5 ng 3 m 1}
    Mps  {cell tia type sg13_lv_pmos w 15 l 0.5 ng 3 m 1}
    Mla  {cell tia type sg13_lv_pmos w 45 l 0.5 ng 9 m 1}
    Mlb  {cell tia type sg13_lv_pmos w 45 l 0.5 ng 9 m 1}
    Mlm  {cell tia type sg13_lv_pmos w 45 l 0.5 ng 9 m 1}
    Ma   {cell tia type sg13_lv_nmos w 80 l 0.5 ng 16 m 1}
    Mb   {cell tia type sg13_lv_nmos w 80 l 0.5 ng 16 m 1}
    Mpv  {cell tia type sg13_lv_pmos w 15 l 0.5 ng 3 m 1}
    Mpu  {cell tia type sg13_lv_pmos w 5 l 3 ng 1 m 1}
    Msd  {cell tia type sg13_lv_nmos w 5 l 1 ng 1 m 1}
    Msu1 {cell tia type sg13_lv_nmos w 5 l 0.26 ng 1 m 1}
    Msu2 {cell tia type sg13_lv_nmos w 5 l 0.26 ng 1 m 1}
    MD1  {cell tia_pair type sg13_lv_nmos w 10 l 0.26 ng 2 m 1}
    MD2  {cell tia_pair type sg13_lv_nmos w 10 l 0.26 ng 2 m 1}
    MD3  {cell tia_pair type sg13_lv_nmos w 10 l 0.26 ng 2 m 1}
    MD4  {cell tia_pair type sg13_lv_nmos w 10 l 0.26 ng 2 m 1}
    RF1  {cell tia type rppd w 2 l 10 b 0 m 1}
    RF2  {cell tia type rppd w 2 l 10 b 0 m 1}
    Rs1  {cell tia type rppd w 0.5 l 48 b 3 m 1}
    Rs2  {cell tia type rppd w 0.5 l 48 b 3 m 1}
    C1   {cell tia type cap_cmim w 6 l 6 m 1}
    C3   {cell tia type cap_cmim w 75 l 75 m 2}
    C4   {cell tia type cap_cmim w 75 l 75 m 2}
    Cs1  {cell tia type cap_cmim w 15 l 15 m 1}
    Cs2  {cell tia type cap_cmim w 15 l 15 m 1}
    Csu  {cell tia type cap_cmim w 58 l 58 m 1}
}

# the rppd under the VCM replica (width and bends in um), and the replica's
# current density over the mirrored half's
set common_mode {w 1 b 0 replica 1.5}
