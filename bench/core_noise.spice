Begrise core, noise charge of the drawn charge amplifier and shaper with their real load
.include $ROOT/bench/fixture.spice
.include $ROOT/bench/fixture_channel.spice
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/ladder.spice
.include $ROOT/build/cells/discriminator.spice
.param qa=5f ta=20n qb=0 tb=1u

* QUIESCENT STATE
vrst_amp rst_amp 0 0
vrst_shaper rst_shaper 0 0
vmask mask 0 0

.control
set num_threads=1
noise v(xdut.shaper) vinject dec 20 1k 1g 1
setplot noise2
let output_noise_uv = onoise_total*1e6
print output_noise_uv

tran 50p 150n 0 100p
meas tran baseline avg v(xdut.shaper) from=10n to=19n
meas tran lowest min v(xdut.shaper) from=20n to=150n
let gain_mv_per_fc = (baseline - lowest)*1e3/5
let enc_fc = noise2.onoise_total*1e3/gain_mv_per_fc
print gain_mv_per_fc enc_fc
.endc
.end
