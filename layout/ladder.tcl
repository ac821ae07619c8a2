# SIZES OF THE LADDER
# Every unit and span is one 10 um segment in a single row between two
# dummies. The 2 um bulk is cut into 16 segments of 37.505 um (600.08 um in
# all), so that it stands no higher than the discriminator. Its 15 extra
# pairs of heads add 525 ohm, which lowers the tap distances by 0.66%.
set sizes(ladder) {
    {tap}
    {res R   rppd 10 3.57 1 {vref vbl 1} {vbl vtl 1 22.77} {vtl step8 1}
        {step8 step9 1} {step9 step10 1} {step10 step11 1} {step11 vth 1 22.77}
        {vth step19 1 7.41} {step19 step20 1} {step20 step21 1} {step21 step22 1}}
    {res R12 rppd 2 37.505 0 {step22 vss 16}}
}

set ports(ladder) {vref vss vbl vtl vth}
