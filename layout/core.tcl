# SIZES OF THE DRAWN CORE: csa_feedback, csa_amp, shaper_network, shaper_amp
# (the parts' format is given at the top of generator.tcl)
# C1 stands beside the in end of Rf, and the space after it keeps the in
# plate away from the rst_b drop of M2. The bootstrap devices, C2 and M10 form
# one cluster, so that the gate and the boost plates stay short. The reset
# buffers take the second row.
set sizes(csa_feedback) {
    {res R3  rppd 1.25 0.5 0 {sw out 1}}
    {res Rf  rhigh 0.5 33 0 {out rf1 22} {rf1 in 22}}
    {cap C1  16.3 1 {out in 1}}
    {space 12}
    {mos M2  nmos in rst_b in vss 2.8 0.13 1}
    {mos M17 nmos sw rst_late sw vss 4.2 0.13 1}
    {mos M10 nmos pull rst_b vss vss 2 0.13 1}
    {mos M1  nmos in gate sw vss 4 0.13 2}
    {mos M18 nmos rf1 gate sw vss 0.15 0.13 1}
    {mos M6  nmos sw gate bottom vss 1 0.13 1}
    {mos M9  nmos gate vdd pull vss 2 0.13 1}
    {mos M3  pmos top gate vdd top 1 0.13 1}
    {mos M4  pmos gate hold top top 2 0.13 1}
    {cap C2  10 1 {top bottom 1}}
    {row}
    {mos M12 nmos rst_b rst_amp vss vss 1 0.13 1}
    {mos M14 nmos rst_buf rst_b vss vss 1 0.13 1}
    {mos M16 nmos rst_late rst_buf vss vss 1 0.13 1}
    {mos M5  nmos bottom rst_late vss vss 1 0.13 1}
    {mos M8  nmos hold rst_buf bottom vss 0.5 0.13 1}
    {mos M7  pmos hold rst_buf vdd vdd 0.5 0.13 1}
    {mos M11 pmos rst_b rst_amp vdd vdd 2 0.13 1}
    {mos M13 pmos rst_buf rst_b vdd vdd 2 0.13 1}
    {mos M15 pmos rst_late rst_buf vdd vdd 2 0.13 1}
}

# The signal path and the bias devices share the first row, the PMOS and the
# filter capacitors the second.
set sizes(csa_amp) {
    {mos M1  nmos drain in vss vss 100 0.42 10}
    {mos M2  nmos fold vcn drain vss 200 0.2 20}
    {mos M5  nmos out vcs sink vss 240 0.4 24}
    {mos M6  nmos sink vbnf vss vss 648 2 54}
    {mos M9  nmos vbn vbn vss vss 108 2 9}
    {mos M10 nmos vcp vbnf vss vss 36 2 3}
    {mos M13 nmos vcn vcn input_replica vss 8 0.2 1}
    {mos M16 nmos replica_foot replica_foot vss vss 8 0.42 1}
    {mos M15 nmos vcs vcs vss vss 1.65 0.25 1}
    {res R1  rhigh 0.5 26 0 {ib vbpf 9}}
    {res R2  rhigh 0.5 26 0 {vbn vbnf 26}}
    {res R4  rppd 0.5 20 0 {input_replica replica_foot 2}}
    {row}
    {mos M3  pmos fold vbpf vdd vdd 240 0.6 24}
    {mos M4  pmos out vcp fold vdd 80 0.4 8}
    {mos M7  pmos ib ib vdd vdd 3.2 0.6 1}
    {mos M8  pmos vbn ib vdd vdd 4.4 0.6 1}
    {mos M11 pmos vcp vcp vdd vdd 1 2 1}
    {mos M12 pmos vcn vbpf vdd vdd 2.2 0.6 1}
    {mos M14 pmos vcs vbpf vdd vdd 2.2 0.6 1}
    {cap C3  25.8 4 {vbpf vdd 3}}
    {cap C4  25.8 4 {vbnf vss 1}}
    {cap C5  25.8 4 {vcp vdd 1}}
    {cap C6  25.8 4 {vcn vss 1}}
    {cap C7  25.8 4 {vcs vss 1}}
}

# C is split in two rows of equal width, each with a dummy unit at both ends.
# The switches take the top row, so that the sum and inner risers from the
# capacitor rows never cross the switch_gate and dummy_gate tracks.
set sizes(shaper_network) {
    {cap C   8.13 1 {csa inner 7} {sum out 1}}
    {row}
    {cap Cb  8.13 1 {csa inner 6} {sum out 1}}
    {row}
    {mos M6  nmos switch_gate rst_shaper vss vss 1 0.13 1}
    {mos M8  nmos dummy_gate switch_gate vss vss 1 0.13 1}
    {res R   rppd 0.5 14.9 1 {inner sum 4} {sum out 26}}
    {mos M7  pmos switch_gate rst_shaper vdd vdd 2 0.13 1}
    {mos M9  pmos dummy_gate switch_gate vdd vdd 2 0.13 1}
    {mos M4  pmos inner dummy_gate inner vdd 1.5 0.13 1}
    {mos M1  pmos sum switch_gate inner vdd 3 0.13 1}
    {mos M3  pmos sum dummy_gate sum vdd 1.5 0.13 1}
    {mos M2  pmos out switch_gate sum vdd 8 0.13 1}
    {mos M5  pmos sum dummy_gate sum vdd 4 0.13 1}
}
set cap_dummies(shaper_network) 1

# The load pairs M3 M4 and M16 M17 are drawn as A B B A, each centred over
# the input pair. The reset devices end the PMOS row, so that the reset drive
# stays below that row alone.
set sizes(shaper_amp) {
    {mos M8  nmos bn bn vss vss 10 2 1}
    {mos M5  nmos tail bn vss vss 60 2 6}
    {space 5.84}
    {pair M1 M2 nmos fold_inn inn fold_inp inp tail vss 54 1 6}
    {mos M19 nmos cascode cascode vss vss 12 0.5 2}
    {row}
    {mos M6  nmos out first vss vss 40 0.5 10}
    {cap C1  16.5 1 {zero out 1}}
    {space 2.26}
    {pair M16 M17 nmos mirror mirror first mirror vss vss 22 1.6 2}
    {res R1  rppd 0.5 5 0 {first zero 1}}
    {res R2  rhigh 0.5 33 0 {reset_plate inp 44}}
    {cap C2  15.5 1 {zero reset_plate 1}}
    {row}
    {mos M9  pmos ib ib vdd vdd 12 1 2}
    {mos M10 pmos bn ib vdd vdd 12 1 2}
    {mos M18 pmos cascode ib vdd vdd 12 1 2}
    {space 0}
    {pair M3 M4 pmos fold_inn ib fold_inp ib vdd vdd 72 1 12}
    {mos M14 pmos mirror cascode fold_inn vdd 24 0.3 4}
    {mos M15 pmos first cascode fold_inp vdd 24 0.3 4}
    {mos M7  pmos out ib vdd vdd 180 1 30}
    {mos M13 pmos reset_gate rst_shaper vdd vdd 0.5 6 1}
    {mos M11 pmos out reset_gate reset_plate vdd 4 0.13 1}
    {mos M12 nmos reset_gate rst_shaper vss vss 1 0.13 1}
}

set ports(csa_feedback) {vdd vss in out rst_amp}
set ports(csa_amp) {vdd vss in out ib}
set ports(shaper_network) {vdd vss csa sum out rst_shaper}
set ports(shaper_amp) {vdd vss inp inn out ib rst_shaper}

# The input device's source and well, and with them the detector return,
# reach the vss pin on a strap of their own.
set strap(csa_amp) {M1}

# Track order from the bottom of the channel up. The reset gates run as a
# matched pair at the top, above a vss shield track.
set order(shaper_network) {vdd vss csa out rst_shaper shield switch_gate dummy_gate}
set shielded(shaper_network) {switch_gate dummy_gate}

# The reset drive runs below the rails, away from the compensation and
# folding nets. On a track beside zero it put 17 fF on the Miller node and
# kicked the output by 4 mV at every release. The folding nodes sit either
# side of tail, so that every bias track couples to both alike.
set order(shaper_amp) {vdd vss inp inn cascode fold_inn tail fold_inp bn mirror first zero out ib reset_plate}
set lower(shaper_amp) {rst_shaper reset_gate}

# High-impedance nets drop to a channel of their own below the rails, so
# that no switching drop or track crosses or runs beside them. An empty
# track between in and rf1 halves the capacitance across the rf1 to in half
# of Rf.
set lower(csa_feedback) {in spare rf1}
set lower(shaper_network) {sum inner}

# The bootstrapped gate and the boost plate top stay off the channel on short
# lines just above their own devices, because every femtofarad on them
# divides the boost. An empty track keeps sw off bottom.
set order(csa_feedback) {bottom spare sw pull hold vss vdd out rst_late rst_buf rst_b rst_amp}
set local(csa_feedback) {gate top}
