Crossings
=========

The CI corners hold the slow process at 1.08 V, cold and hot, and the fast
process at 1.32 V and 125 C, each with the passives at the matching extreme.
The specification's ranges (supply 1.08 to 1.32 V, temperature -40 to 125 C)
allow more combinations than these, so before the corners count as closed we
run the shortest bench of every block once at the crossings below, outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives (res, cap, hbt)
     - Supply (V)
     - Temperature (C)
     - Run as
   * - ss_1v32_m40
     - ss
     - wcs
     - 1.32
     - -40
     - ss_1v08_m40 with ``--at vdd=1.32``
   * - ss_1v32_125
     - ss
     - wcs
     - 1.32
     - 125
     - ss_1v08_125 with ``--at vdd=1.32``
   * - ff_1v08_m40
     - ff
     - bcs
     - 1.08
     - -40
     - ff_1v32_125 with ``--at vdd=1.08 --at temp=-40``
   * - ff_1v08_125
     - ff
     - bcs
     - 1.08
     - 125
     - ff_1v32_125 with ``--at vdd=1.08``
   * - ff_1v32_m40
     - ff
     - bcs
     - 1.32
     - -40
     - ff_1v32_125 with ``--at temp=-40``
   * - ss_bcs_1v08_m40
     - ss
     - bcs
     - 1.08
     - -40
     - own corner
   * - ss_bcs_1v08_125
     - ss
     - bcs
     - 1.08
     - 125
     - own corner
   * - ff_wcs_1v32_m40
     - ff
     - wcs
     - 1.32
     - -40
     - own corner
   * - ff_wcs_1v32_125
     - ff
     - wcs
     - 1.32
     - 125
     - own corner

The benches are ``bias_startup`` for the bias, ``csa_loop`` for the charge
amplifier, ``shaper_loop`` for the shaper, ``thresholds`` with ``--samples 0``
for the ladder and the discriminators, and ``peaking`` for the whole chain.

Running
-------

``make crossings`` runs ``bench/crossings.tcl``. The script writes a scratch
configuration, ``build/crossings/crossings.toml``, from
``signoff/channel.toml`` with its includes written out and its faults left out,
and adds the four own corners. It then runs the 45 benches two at a time on one
core each, which took 84 to 371 s in our runs, and collects each bench's figures and
each row's verdict into ``build/crossings/table.md`` and
``build/crossings/table.rst``, with each run's output under
``build/crossings/logs``. The target fails when a row is missed or a run fails.
To renew this note, run it again and replace the table below with
``table.rst``.

Results
-------

The table comes from one run of ``make crossings`` at commit f074e72 with 7
files edited in the working tree. The charge amplifier and the shaper
(``csa_amp``, ``csa_feedback``, ``shaper_amp``, ``shaper_network``) were
simulated from their extracted layout, and the bias, ladder and discriminators
from the schematic. One run fails: ``csa_loop`` at ss_bcs_1v08_m40. Every row
that the table judges elsewhere is met. The threshold rows take 30 samples and
``--samples 0`` leaves them out, so the thresholds bench gives its nominal
figures only, and the notes below add the sampled runs.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Figures
     - Verdict
     - Command
   * - bias_startup
     - ss_1v32_m40
     - core_end = 3.03e-05, csa_end = 6.6948e-06, lower_end = 6.6948e-06, bias_core_ua = 30.3, reference_ua = 13.39, lower_ua = 6.6948, vcsa_pin = 0.72155, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 signoff/channel.toml bias_startup --corner ss_1v08_m40 --at vdd=1.32 --out build/crossings/runs/ss_1v32_m40/bias_startup``
   * - bias_startup
     - ss_1v32_125
     - core_end = 5.6034e-05, csa_end = 1.3108e-05, lower_end = 1.3108e-05, bias_core_ua = 56.034, reference_ua = 26.217, lower_ua = 13.108, vcsa_pin = 0.6592, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 signoff/channel.toml bias_startup --corner ss_1v08_125 --at vdd=1.32 --out build/crossings/runs/ss_1v32_125/bias_startup``
   * - bias_startup
     - ff_1v08_m40
     - core_end = 3.7161e-05, csa_end = 8.5649e-06, lower_end = 8.5649e-06, bias_core_ua = 37.161, reference_ua = 17.13, lower_ua = 8.5649, vcsa_pin = 0.55302, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 signoff/channel.toml bias_startup --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --out build/crossings/runs/ff_1v08_m40/bias_startup``
   * - bias_startup
     - ff_1v08_125
     - core_end = 6.5745e-05, csa_end = 1.5505e-05, lower_end = 1.5505e-05, bias_core_ua = 65.745, reference_ua = 31.01, lower_ua = 15.505, vcsa_pin = 0.49454, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 signoff/channel.toml bias_startup --corner ff_1v32_125 --at vdd=1.08 --out build/crossings/runs/ff_1v08_125/bias_startup``
   * - bias_startup
     - ff_1v32_m40
     - core_end = 4.1399e-05, csa_end = 9.9042e-06, lower_end = 9.9042e-06, bias_core_ua = 41.399, reference_ua = 19.808, lower_ua = 9.9042, vcsa_pin = 0.77718, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 signoff/channel.toml bias_startup --corner ff_1v32_125 --at temp=-40 --out build/crossings/runs/ff_1v32_m40/bias_startup``
   * - bias_startup
     - ss_bcs_1v08_m40
     - core_end = 3.5235e-05, csa_end = 7.4653e-06, lower_end = 7.4653e-06, bias_core_ua = 35.235, reference_ua = 14.931, lower_ua = 7.4653, vcsa_pin = 0.47093, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 build/crossings/crossings.toml bias_startup --corner ss_bcs_1v08_m40 --out build/crossings/runs/ss_bcs_1v08_m40/bias_startup``
   * - bias_startup
     - ss_bcs_1v08_125
     - core_end = 5.5525e-05, csa_end = 1.2498e-05, lower_end = 1.2498e-05, bias_core_ua = 55.525, reference_ua = 24.996, lower_ua = 12.498, vcsa_pin = 0.42754, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 build/crossings/crossings.toml bias_startup --corner ss_bcs_1v08_125 --out build/crossings/runs/ss_bcs_1v08_125/bias_startup``
   * - bias_startup
     - ff_wcs_1v32_m40
     - core_end = 3.1566e-05, csa_end = 7.569e-06, lower_end = 7.569e-06, bias_core_ua = 31.566, reference_ua = 15.138, lower_ua = 7.569, vcsa_pin = 0.80569, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 build/crossings/crossings.toml bias_startup --corner ff_wcs_1v32_m40 --out build/crossings/runs/ff_wcs_1v32_m40/bias_startup``
   * - bias_startup
     - ff_wcs_1v32_125
     - core_end = 5.7419e-05, csa_end = 1.4062e-05, lower_end = 1.4062e-05, bias_core_ua = 57.419, reference_ua = 28.125, lower_ua = 14.062, vcsa_pin = 0.75238, settle_us = 0
     - bias_startup met (0)
     - ``signoff sim -j 1 build/crossings/crossings.toml bias_startup --corner ff_wcs_1v32_125 --out build/crossings/runs/ff_wcs_1v32_125/bias_startup``
   * - csa_loop
     - ss_1v32_m40
     - bias_ua = 6.7585, reset_switch_vgs_op = 0.72928, unity = 4.4621e+07, phase_unity = -90.641, unity_reset = 5.3503e+07, phase_reset = -108.19, phase_margin_deg = 89.359, unity_gain_mhz = 44.621, phase_margin_reset_deg = 71.812, unity_gain_reset_mhz = 53.503
     - csa_phase_margin met (89.3592)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ss_1v08_m40 --at vdd=1.32 --out build/crossings/runs/ss_1v32_m40/csa_loop``
   * - csa_loop
     - ss_1v32_125
     - bias_ua = 13.303, reset_switch_vgs_op = 0.91732, unity = 5.5381e+07, phase_unity = -90.717, unity_reset = 8.0305e+07, phase_reset = -104.31, phase_margin_deg = 89.283, unity_gain_mhz = 55.381, phase_margin_reset_deg = 75.685, unity_gain_reset_mhz = 80.305
     - csa_phase_margin met (89.2831)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ss_1v08_125 --at vdd=1.32 --out build/crossings/runs/ss_1v32_125/csa_loop``
   * - csa_loop
     - ff_1v08_m40
     - bias_ua = 8.6642, reset_switch_vgs_op = 0.69778, unity = 4.9565e+07, phase_unity = -87.439, unity_reset = 6.7783e+07, phase_reset = -113.78, phase_margin_deg = 92.561, unity_gain_mhz = 49.565, phase_margin_reset_deg = 66.216, unity_gain_reset_mhz = 67.783
     - csa_phase_margin met (92.5614)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --out build/crossings/runs/ff_1v08_m40/csa_loop``
   * - csa_loop
     - ff_1v08_125
     - bias_ua = 15.8, reset_switch_vgs_op = 0.77515, unity = 5.3404e+07, phase_unity = -83.077, unity_reset = 8.0004e+07, phase_reset = -107.7, phase_margin_deg = 96.923, unity_gain_mhz = 53.404, phase_margin_reset_deg = 72.301, unity_gain_reset_mhz = 80.004
     - csa_phase_margin met (96.9233)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ff_1v32_125 --at vdd=1.08 --out build/crossings/runs/ff_1v08_125/csa_loop``
   * - csa_loop
     - ff_1v32_m40
     - bias_ua = 10.002, reset_switch_vgs_op = 0.90563, unity = 5.8711e+07, phase_unity = -89.252, unity_reset = 8.7668e+07, phase_reset = -108.29, phase_margin_deg = 90.748, unity_gain_mhz = 58.711, phase_margin_reset_deg = 71.714, unity_gain_reset_mhz = 87.668
     - csa_phase_margin met (90.7476)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ff_1v32_125 --at temp=-40 --out build/crossings/runs/ff_1v32_m40/csa_loop``
   * - csa_loop
     - ss_bcs_1v08_m40
     - run failed: the measure unity_reset, phase_reset found nothing, and other figures rest on it; see build/crossings/runs/ss_bcs_1v08_m40/csa_loop/spec/csa_loop/ss_bcs_1v08_m40/run.log
     - csa_phase_margin not measured
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ss_bcs_1v08_m40 --out build/crossings/runs/ss_bcs_1v08_m40/csa_loop``
   * - csa_loop
     - ss_bcs_1v08_125
     - bias_ua = 12.756, reset_switch_vgs_op = 0.68512, unity = 4.6057e+07, phase_unity = -85.244, unity_reset = 6.0087e+07, phase_reset = -109.63, phase_margin_deg = 94.756, unity_gain_mhz = 46.057, phase_margin_reset_deg = 70.374, unity_gain_reset_mhz = 60.087
     - csa_phase_margin met (94.7562)
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ss_bcs_1v08_125 --out build/crossings/runs/ss_bcs_1v08_125/csa_loop``
   * - csa_loop
     - ff_wcs_1v32_m40
     - bias_ua = 7.6358, reset_switch_vgs_op = 0.91669, unity = 5.2737e+07, phase_unity = -91.725, unity_reset = 7.2296e+07, phase_reset = -106.36, phase_margin_deg = 88.275, unity_gain_mhz = 52.737, phase_margin_reset_deg = 73.637, unity_gain_reset_mhz = 72.296
     - csa_phase_margin met (88.2749)
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ff_wcs_1v32_m40 --out build/crossings/runs/ff_wcs_1v32_m40/csa_loop``
   * - csa_loop
     - ff_wcs_1v32_125
     - bias_ua = 14.253, reset_switch_vgs_op = 1.0193, unity = 5.7829e+07, phase_unity = -87.926, unity_reset = 8.3594e+07, phase_reset = -104.17, phase_margin_deg = 92.074, unity_gain_mhz = 57.829, phase_margin_reset_deg = 75.834, unity_gain_reset_mhz = 83.594
     - csa_phase_margin met (92.0741)
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ff_wcs_1v32_125 --out build/crossings/runs/ff_wcs_1v32_125/csa_loop``
   * - shaper_loop
     - ss_1v32_m40
     - bias_ua = 6.813, unity = 7.5251e+07, phase_unity = -113.99, unity_reset = 1.0143e+08, phase_reset = -135.69, phase_margin_deg = 66.009, unity_gain_mhz = 75.251, dc_gain_db = 58.019, phase_margin_reset_deg = 44.313, unity_gain_reset_mhz = 101.43
     - shaper_phase_margin met (66.009)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ss_1v08_m40 --at vdd=1.32 --out build/crossings/runs/ss_1v32_m40/shaper_loop``
   * - shaper_loop
     - ss_1v32_125
     - bias_ua = 13.366, unity = 6.6554e+07, phase_unity = -111.57, unity_reset = 8.6941e+07, phase_reset = -131.95, phase_margin_deg = 68.433, unity_gain_mhz = 66.554, dc_gain_db = 54.346, phase_margin_reset_deg = 48.049, unity_gain_reset_mhz = 86.941
     - shaper_phase_margin met (68.4335)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ss_1v08_125 --at vdd=1.32 --out build/crossings/runs/ss_1v32_125/shaper_loop``
   * - shaper_loop
     - ff_1v08_m40
     - bias_ua = 8.7436, unity = 8.1064e+07, phase_unity = -120.22, unity_reset = 1.1637e+08, phase_reset = -144.27, phase_margin_deg = 59.782, unity_gain_mhz = 81.064, dc_gain_db = 53.276, phase_margin_reset_deg = 35.735, unity_gain_reset_mhz = 116.37
     - shaper_phase_margin met (59.7825)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --out build/crossings/runs/ff_1v08_m40/shaper_loop``
   * - shaper_loop
     - ff_1v08_125
     - bias_ua = 15.883, unity = 5.4639e+07, phase_unity = -112.46, unity_reset = 8.6533e+07, phase_reset = -140.35, phase_margin_deg = 67.537, unity_gain_mhz = 54.639, dc_gain_db = 44.175, phase_margin_reset_deg = 39.651, unity_gain_reset_mhz = 86.533
     - shaper_phase_margin met (67.5373)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ff_1v32_125 --at vdd=1.08 --out build/crossings/runs/ff_1v08_125/shaper_loop``
   * - shaper_loop
     - ff_1v32_m40
     - bias_ua = 10.074, unity = 9.6779e+07, phase_unity = -122.22, unity_reset = 1.3208e+08, phase_reset = -145.96, phase_margin_deg = 57.776, unity_gain_mhz = 96.779, dc_gain_db = 57.377, phase_margin_reset_deg = 34.041, unity_gain_reset_mhz = 132.08
     - shaper_phase_margin met (57.776)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ff_1v32_125 --at temp=-40 --out build/crossings/runs/ff_1v32_m40/shaper_loop``
   * - shaper_loop
     - ss_bcs_1v08_m40
     - bias_ua = 7.6346, unity = 7.1179e+07, phase_unity = -118.12, unity_reset = 1.0442e+08, phase_reset = -149.49, phase_margin_deg = 61.88, unity_gain_mhz = 71.179, dc_gain_db = 53.52, phase_margin_reset_deg = 30.512, unity_gain_reset_mhz = 104.42
     - shaper_phase_margin met (61.8805)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ss_bcs_1v08_m40 --out build/crossings/runs/ss_bcs_1v08_m40/shaper_loop``
   * - shaper_loop
     - ss_bcs_1v08_125
     - bias_ua = 12.835, unity = 5.0029e+07, phase_unity = -111.13, unity_reset = 7.7966e+07, phase_reset = -137.23, phase_margin_deg = 68.867, unity_gain_mhz = 50.029, dc_gain_db = 43.588, phase_margin_reset_deg = 42.772, unity_gain_reset_mhz = 77.966
     - shaper_phase_margin met (68.8666)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ss_bcs_1v08_125 --out build/crossings/runs/ss_bcs_1v08_125/shaper_loop``
   * - shaper_loop
     - ff_wcs_1v32_m40
     - bias_ua = 7.6937, unity = 8.7446e+07, phase_unity = -116.65, unity_reset = 1.0753e+08, phase_reset = -136.11, phase_margin_deg = 63.351, unity_gain_mhz = 87.446, dc_gain_db = 57.921, phase_margin_reset_deg = 43.894, unity_gain_reset_mhz = 107.53
     - shaper_phase_margin met (63.3508)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ff_wcs_1v32_m40 --out build/crossings/runs/ff_wcs_1v32_m40/shaper_loop``
   * - shaper_loop
     - ff_wcs_1v32_125
     - bias_ua = 14.311, unity = 6.9663e+07, phase_unity = -110.53, unity_reset = 9.1412e+07, phase_reset = -132.97, phase_margin_deg = 69.473, unity_gain_mhz = 69.663, dc_gain_db = 54.469, phase_margin_reset_deg = 47.03, unity_gain_reset_mhz = 91.412
     - shaper_phase_margin met (69.4734)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ff_wcs_1v32_125 --out build/crossings/runs/ff_wcs_1v32_125/shaper_loop``
   * - thresholds
     - ss_1v32_m40
     - baseline = 0.79837, lower_trip = 0.79075, upper_trip = 0.77977, quiet = 0.79837, lowest = 0.7749, gain_mv_per_fc = 4.6943, lower_error_fc = 0.124, upper_error_fc = 0.46354
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ss_1v08_m40 --at vdd=1.32 --samples 0 --out build/crossings/runs/ss_1v32_m40/thresholds``
   * - thresholds
     - ss_1v32_125
     - baseline = 0.79829, lower_trip = 0.79099, upper_trip = 0.78005, quiet = 0.79829, lowest = 0.7751, gain_mv_per_fc = 4.637, lower_error_fc = 0.074718, upper_error_fc = 0.43225
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ss_1v08_125 --at vdd=1.32 --samples 0 --out build/crossings/runs/ss_1v32_125/thresholds``
   * - thresholds
     - ff_1v08_m40
     - baseline = 0.79819, lower_trip = 0.7905, upper_trip = 0.77944, quiet = 0.79819, lowest = 0.77058, gain_mv_per_fc = 5.5211, lower_error_fc = -0.10697, upper_error_fc = -0.10449
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --samples 0 --out build/crossings/runs/ff_1v08_m40/thresholds``
   * - thresholds
     - ff_1v08_125
     - baseline = 0.79827, lower_trip = 0.79269, upper_trip = 0.78127, quiet = 0.79827, lowest = 0.77257, gain_mv_per_fc = 5.1388, lower_error_fc = -0.41578, upper_error_fc = -0.19294
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ff_1v32_125 --at vdd=1.08 --samples 0 --out build/crossings/runs/ff_1v08_125/thresholds``
   * - thresholds
     - ff_1v32_m40
     - baseline = 0.79839, lower_trip = 0.79072, upper_trip = 0.77967, quiet = 0.79839, lowest = 0.77029, gain_mv_per_fc = 5.6211, lower_error_fc = -0.13529, upper_error_fc = -0.16842
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ff_1v32_125 --at temp=-40 --samples 0 --out build/crossings/runs/ff_1v32_m40/thresholds``
   * - thresholds
     - ss_bcs_1v08_m40
     - baseline = 0.79802, lower_trip = 0.79029, upper_trip = 0.77924, quiet = 0.79802, lowest = 0.77085, gain_mv_per_fc = 5.4351, lower_error_fc = -0.077726, upper_error_fc = -0.044038
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ss_bcs_1v08_m40 --samples 0 --out build/crossings/runs/ss_bcs_1v08_m40/thresholds``
   * - thresholds
     - ss_bcs_1v08_125
     - baseline = 0.79782, lower_trip = 0.7907, upper_trip = 0.7797, quiet = 0.79782, lowest = 0.7716, gain_mv_per_fc = 5.2424, lower_error_fc = -0.14212, upper_error_fc = -0.043631
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ss_bcs_1v08_125 --samples 0 --out build/crossings/runs/ss_bcs_1v08_125/thresholds``
   * - thresholds
     - ff_wcs_1v32_m40
     - baseline = 0.79852, lower_trip = 0.79093, upper_trip = 0.77995, quiet = 0.79852, lowest = 0.77483, gain_mv_per_fc = 4.7365, lower_error_fc = 0.10124, upper_error_fc = 0.42042
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ff_wcs_1v32_m40 --samples 0 --out build/crossings/runs/ff_wcs_1v32_m40/thresholds``
   * - thresholds
     - ff_wcs_1v32_125
     - baseline = 0.79847, lower_trip = 0.79132, upper_trip = 0.78038, quiet = 0.79847, lowest = 0.77593, gain_mv_per_fc = 4.5084, lower_error_fc = 0.085249, upper_error_fc = 0.51252
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ff_wcs_1v32_125 --samples 0 --out build/crossings/runs/ff_wcs_1v32_125/thresholds``
   * - peaking
     - ss_1v32_m40
     - peak_mv = 93.871, peak_time_ns = 61.067
     - peaking_time met (61.0668)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ss_1v08_m40 --at vdd=1.32 --out build/crossings/runs/ss_1v32_m40/peaking``
   * - peaking
     - ss_1v32_125
     - peak_mv = 92.969, peak_time_ns = 60.986
     - peaking_time met (60.986)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ss_1v08_125 --at vdd=1.32 --out build/crossings/runs/ss_1v32_125/peaking``
   * - peaking
     - ff_1v08_m40
     - peak_mv = 110.69, peak_time_ns = 42.286
     - peaking_time met (42.2865)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --out build/crossings/runs/ff_1v08_m40/peaking``
   * - peaking
     - ff_1v08_125
     - peak_mv = 104.49, peak_time_ns = 42.519
     - peaking_time met (42.5193)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ff_1v32_125 --at vdd=1.08 --out build/crossings/runs/ff_1v08_125/peaking``
   * - peaking
     - ff_1v32_m40
     - peak_mv = 112.43, peak_time_ns = 41.182
     - peaking_time met (41.1825)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ff_1v32_125 --at temp=-40 --out build/crossings/runs/ff_1v32_m40/peaking``
   * - peaking
     - ss_bcs_1v08_m40
     - peak_mv = 108.7, peak_time_ns = 44.058
     - peaking_time met (44.0584)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ss_bcs_1v08_m40 --out build/crossings/runs/ss_bcs_1v08_m40/peaking``
   * - peaking
     - ss_bcs_1v08_125
     - peak_mv = 105.39, peak_time_ns = 44.616
     - peaking_time met (44.6161)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ss_bcs_1v08_125 --out build/crossings/runs/ss_bcs_1v08_125/peaking``
   * - peaking
     - ff_wcs_1v32_m40
     - peak_mv = 94.721, peak_time_ns = 59.466
     - peaking_time met (59.4659)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ff_wcs_1v32_m40 --out build/crossings/runs/ff_wcs_1v32_m40/peaking``
   * - peaking
     - ff_wcs_1v32_125
     - peak_mv = 91.287, peak_time_ns = 59.725
     - peaking_time met (59.7251)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ff_wcs_1v32_125 --out build/crossings/runs/ff_wcs_1v32_125/peaking``

Notes
-----

The sampled runs below were made on the same netlists as the table.

- ``csa_loop`` fails at ss_bcs_1v08_m40 because the reset-mode loop never
  reaches 0 dB. The reset switch S1 sees 0.35 V of gate drive there
  (``reset_switch_vgs_op``), against 0.68 to 1.02 V at the other crossings.
  The CI corner ss_1v08_m40 passes the bench, but only just, at 0.32 V and a
  reset-mode unity gain of 1.1 kHz (``signoff sim signoff/channel.toml
  csa_loop shaper_loop --corner ss_1v08_m40,ff_1v32_125``). S1 therefore
  barely conducts at the slow process in the cold, with either passive corner.
- The thresholds miss at ff_1v08_125. The nominal errors are -0.42 fC (lower)
  and -0.19 fC (upper), and the discriminators trip 5.6 and 17.0 mV below the
  baseline for taps 8 and 19 mV below ``vbl``, so the discriminators lose
  about 2 mV at low supply and high temperature. With 30 samples
  (``signoff sim signoff/channel.toml thresholds --corner ff_1v32_125 --at
  vdd=1.08 --samples 30``), the lower discriminator is already high at the
  quiescent point in samples 22 and 28, so signoff voids both rows. The other
  28 samples give an error sigma of 0.52 fC (lower) and 0.41 fC (upper), and
  3 sigma about the mean reaches -1.92 and -1.37 fC.
- At ff_1v32_m40 with 30 samples (``--at temp=-40`` in place of ``--at
  vdd=1.08``), threshold_upper misses at -1.02 fC and threshold_lower is met at
  -0.86 fC.
- The same design misses threshold_upper at tt_1v20_27 too, at 1.16 fC, with
  threshold_lower met at -0.83 fC (``signoff sim signoff/channel.toml
  thresholds --corner tt_1v20_27 --samples 30``). The baseline sigma there is
  1.49 mV, against 0.62 mV before the shaper op-amp change of 3f92d2d.
- The shaper's reset-mode phase margin (``phase_margin_reset_deg``) falls to
  30.5 deg at ss_bcs_1v08_m40 and to 34.0 and 35.7 deg at ff_1v32_m40 and
  ff_1v08_m40. No locked row covers it. The CI corners give 32.1 deg
  (ss_1v08_m40) and 38.5 deg (ff_1v32_125) in the run named above.
- The gain moves from 4.51 to 5.62 mV/fC across the crossings while the taps
  stay fixed in millivolts, which accounts for most of the spread in the
  nominal threshold errors.
- ``settle_us`` is 0 at every crossing because the bias settles before the
  10 us supply ramp ends, and the bench reports that as 0.
