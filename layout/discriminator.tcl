# SIZES OF THE DISCRIMINATOR
# Parts follow the signal from the bias and the pair to the hit gate in two
# rows, the first stage in the first, nmos and pmos alternating, so that the slow high-impedance nodes (stage2, swing,
# mirror and cmp_n, which the 5 uA sink MI1N discharges) stay short. The long
# load and level resistors R1 to R4 are drawn as four segments in series
# each, so that the row and every drop to the channel stay short. The three
# extra pairs of heads add 210 ohm (1.4% of R1, 1.2% of R3), alike on both
# sides.
set sizes(discriminator) {
    {mos MB1   pmos ib ib vdd vdd 8 2 1}
    {mos MB2   pmos nbias ib vdd vdd 4 2 1}
    {mos MB3   nmos nbias nbias vss vss 2 1 1}
    {mos MT1   nmos tail1 nbias vss vss 24 1 12}
    {pair M1 M2 nmos stage1_sig sig stage1_thr thr tail1 vss 128 1 16}
    {mos MT4   nmos load_gate nbias vss vss 4 1 2}
    {res R5    rppd 1 6 0 {stage1_cm load_gate 1}}
    {res Rcm   rppd 1 14.375 1 {stage1_cm stage1_sig 4} {stage1_cm stage1_thr 4}}
    {pair M3 M4 pmos stage1_sig load_gate stage1_thr load_gate vdd vdd 64 1 8}
    {row}
    {mos M5    nmos stage2_sig stage1_sig tail2 vss 6 0.5 1}
    {mos MT2   nmos tail2 nbias vss vss 8 1 4}
    {mos M6    nmos stage2_thr stage1_thr tail2 vss 6 0.5 1}
    {res Rout  rppd 1 17.25 1 {vdd stage2_sig 4} {vdd stage2_thr 4}}
    {mos M7    nmos swing stage2_sig tail3 vss 4 0.3 1}
    {mos MT3   nmos tail3 nbias vss vss 8 1 4}
    {mos M8    nmos mirror stage2_thr tail3 vss 4 0.3 1}
    {mos M9    pmos mirror mirror vdd vdd 8 0.3 1}
    {mos M10   pmos swing mirror vdd vdd 8 0.3 1}
    {mos MI1P  pmos cmp_n swing vdd vdd 4 0.3 1}
    {mos MI2P  pmos cmp cmp_n vdd vdd 2 0.13 1}
    {mos MG4PA pmos hit_stack cmp_n vdd vdd 2 0.13 1}
    {mos MI1N  nmos cmp_n nbias vss vss 2 1 1}
    {mos MI2N  nmos cmp cmp_n vss vss 1 0.13 1}
    {mos MG4NA nmos hit cmp_n vss vss 1 0.13 1}
    {mos MG4NB nmos hit blocked vss vss 1 0.13 1}
    {mos MG4PB pmos hit blocked hit_stack vdd 2 0.13 1}
    {mos MG1PA pmos release_stack mask vdd vdd 1 0.13 1}
    {mos MG1PB pmos release clear release_stack vdd 1 0.13 1}
    {mos MG2PA pmos blocked_stack release vdd vdd 1 0.13 1}
    {mos MG2PB pmos blocked blocked_n blocked_stack vdd 1 0.13 1}
    {mos MG3PA pmos blocked_n_stack mask vdd vdd 1 0.13 1}
    {mos MG3PB pmos blocked_n blocked blocked_n_stack vdd 1 0.13 1}
    {mos MG1NA nmos release mask vss vss 0.5 0.13 1}
    {mos MG1NB nmos release clear vss vss 0.5 0.13 1}
    {mos MG2NA nmos blocked release vss vss 0.5 0.13 1}
    {mos MG2NB nmos blocked blocked_n vss vss 0.5 0.13 1}
    {mos MG3NA nmos blocked_n mask vss vss 0.5 0.13 1}
    {mos MG3NB nmos blocked_n blocked vss vss 0.5 0.13 1}
}

set ports(discriminator) {vdd vss sig thr ib mask clear cmp hit}

# The slow nodes after the first stage drop to a channel of their own below
# the rails, on short lines clear of the long tracks above.
set lower(discriminator) {cmp_n swing mirror stage2_sig stage2_thr stage1_sig spare stage1_thr}
