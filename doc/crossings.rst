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

The table comes from one run of ``make crossings`` on commit 1ccbf33, with
the working tree changed only in documents, ``signoff/pending`` and the
planted fault patch. The charge amplifier and the shaper (``csa_amp``,
``csa_feedback``, ``shaper_amp``, ``shaper_network``) were simulated from
their extracted layout, and the bias, ladder and discriminators from the
schematic. All 45 runs finished and every row that the table judges is met.
The threshold rows take 30 samples and ``--samples 0`` leaves them out, so the
thresholds bench gives its nominal figures only.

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
     - bias_ua = 6.7585, reset_switch_vgs_op = 0.72928, unity = 4.446e+07, phase_unity = -90.506, unity_reset = 5.3336e+07, phase_reset = -108.22, phase_margin_deg = 89.495, unity_gain_mhz = 44.46, phase_margin_reset_deg = 71.78, unity_gain_reset_mhz = 53.336
     - csa_phase_margin met (89.4945)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ss_1v08_m40 --at vdd=1.32 --out build/crossings/runs/ss_1v32_m40/csa_loop``
   * - csa_loop
     - ss_1v32_125
     - bias_ua = 13.303, reset_switch_vgs_op = 0.91733, unity = 5.5147e+07, phase_unity = -90.576, unity_reset = 7.9725e+07, phase_reset = -102.96, phase_margin_deg = 89.424, unity_gain_mhz = 55.147, phase_margin_reset_deg = 77.038, unity_gain_reset_mhz = 79.725
     - csa_phase_margin met (89.424)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ss_1v08_125 --at vdd=1.32 --out build/crossings/runs/ss_1v32_125/csa_loop``
   * - csa_loop
     - ff_1v08_m40
     - bias_ua = 8.6642, reset_switch_vgs_op = 0.69778, unity = 4.9239e+07, phase_unity = -87.208, unity_reset = 6.7833e+07, phase_reset = -114.27, phase_margin_deg = 92.792, unity_gain_mhz = 49.239, phase_margin_reset_deg = 65.728, unity_gain_reset_mhz = 67.833
     - csa_phase_margin met (92.7919)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --out build/crossings/runs/ff_1v08_m40/csa_loop``
   * - csa_loop
     - ff_1v08_125
     - bias_ua = 15.8, reset_switch_vgs_op = 0.77515, unity = 5.2861e+07, phase_unity = -82.754, unity_reset = 7.8887e+07, phase_reset = -107.39, phase_margin_deg = 97.246, unity_gain_mhz = 52.861, phase_margin_reset_deg = 72.612, unity_gain_reset_mhz = 78.887
     - csa_phase_margin met (97.2459)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ff_1v32_125 --at vdd=1.08 --out build/crossings/runs/ff_1v08_125/csa_loop``
   * - csa_loop
     - ff_1v32_m40
     - bias_ua = 10.002, reset_switch_vgs_op = 0.90563, unity = 5.8321e+07, phase_unity = -89.038, unity_reset = 8.7097e+07, phase_reset = -108.59, phase_margin_deg = 90.962, unity_gain_mhz = 58.321, phase_margin_reset_deg = 71.415, unity_gain_reset_mhz = 87.097
     - csa_phase_margin met (90.9623)
     - ``signoff sim -j 1 signoff/channel.toml csa_loop --corner ff_1v32_125 --at temp=-40 --out build/crossings/runs/ff_1v32_m40/csa_loop``
   * - csa_loop
     - ss_bcs_1v08_m40
     - bias_ua = 7.5595, reset_switch_vgs_op = 0.67774, unity = 4.0213e+07, phase_unity = -85.272, unity_reset = 7.3754e+06, phase_reset = -109.08, phase_margin_deg = 94.728, unity_gain_mhz = 40.213, phase_margin_reset_deg = 70.915, unity_gain_reset_mhz = 7.3754
     - csa_phase_margin met (94.7277)
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ss_bcs_1v08_m40 --out build/crossings/runs/ss_bcs_1v08_m40/csa_loop``
   * - csa_loop
     - ss_bcs_1v08_125
     - bias_ua = 12.756, reset_switch_vgs_op = 0.68512, unity = 4.564e+07, phase_unity = -85.003, unity_reset = 5.9764e+07, phase_reset = -109.6, phase_margin_deg = 94.997, unity_gain_mhz = 45.64, phase_margin_reset_deg = 70.4, unity_gain_reset_mhz = 59.764
     - csa_phase_margin met (94.997)
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ss_bcs_1v08_125 --out build/crossings/runs/ss_bcs_1v08_125/csa_loop``
   * - csa_loop
     - ff_wcs_1v32_m40
     - bias_ua = 7.6358, reset_switch_vgs_op = 0.91669, unity = 5.254e+07, phase_unity = -91.599, unity_reset = 7.1704e+07, phase_reset = -106.45, phase_margin_deg = 88.401, unity_gain_mhz = 52.539, phase_margin_reset_deg = 73.547, unity_gain_reset_mhz = 71.704
     - csa_phase_margin met (88.4014)
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ff_wcs_1v32_m40 --out build/crossings/runs/ff_wcs_1v32_m40/csa_loop``
   * - csa_loop
     - ff_wcs_1v32_125
     - bias_ua = 14.253, reset_switch_vgs_op = 1.0193, unity = 5.7526e+07, phase_unity = -87.719, unity_reset = 8.2209e+07, phase_reset = -103.32, phase_margin_deg = 92.281, unity_gain_mhz = 57.526, phase_margin_reset_deg = 76.679, unity_gain_reset_mhz = 82.209
     - csa_phase_margin met (92.2806)
     - ``signoff sim -j 1 build/crossings/crossings.toml csa_loop --corner ff_wcs_1v32_125 --out build/crossings/runs/ff_wcs_1v32_125/csa_loop``
   * - shaper_loop
     - ss_1v32_m40
     - bias_ua = 6.813, unity = 7.0961e+07, phase_unity = -121.33, unity_reset = 9.7785e+07, phase_reset = -145.4, phase_margin_deg = 58.666, unity_gain_mhz = 70.961, dc_gain_db = 58.544, phase_margin_reset_deg = 34.597, unity_gain_reset_mhz = 97.785
     - shaper_phase_margin met (58.6661)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ss_1v08_m40 --at vdd=1.32 --out build/crossings/runs/ss_1v32_m40/shaper_loop``
   * - shaper_loop
     - ss_1v32_125
     - bias_ua = 13.366, unity = 6.3866e+07, phase_unity = -118.91, unity_reset = 8.7108e+07, phase_reset = -142.43, phase_margin_deg = 61.086, unity_gain_mhz = 63.866, dc_gain_db = 54.46, phase_margin_reset_deg = 37.573, unity_gain_reset_mhz = 87.109
     - shaper_phase_margin met (61.0858)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ss_1v08_125 --at vdd=1.32 --out build/crossings/runs/ss_1v32_125/shaper_loop``
   * - shaper_loop
     - ff_1v08_m40
     - bias_ua = 8.7436, unity = 7.598e+07, phase_unity = -127.26, unity_reset = 1.1256e+08, phase_reset = -154.13, phase_margin_deg = 52.736, unity_gain_mhz = 75.98, dc_gain_db = 53.853, phase_margin_reset_deg = 25.867, unity_gain_reset_mhz = 112.56
     - shaper_phase_margin met (52.7362)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --out build/crossings/runs/ff_1v08_m40/shaper_loop``
   * - shaper_loop
     - ff_1v08_125
     - bias_ua = 15.883, unity = 5.1503e+07, phase_unity = -117.17, unity_reset = 8.674e+07, phase_reset = -148.29, phase_margin_deg = 62.828, unity_gain_mhz = 51.503, dc_gain_db = 42.808, phase_margin_reset_deg = 31.707, unity_gain_reset_mhz = 86.74
     - shaper_phase_margin met (62.8281)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ff_1v32_125 --at vdd=1.08 --out build/crossings/runs/ff_1v08_125/shaper_loop``
   * - shaper_loop
     - ff_1v32_m40
     - bias_ua = 10.074, unity = 9.046e+07, phase_unity = -129.42, unity_reset = 1.2761e+08, phase_reset = -156.09, phase_margin_deg = 50.584, unity_gain_mhz = 90.46, dc_gain_db = 57.996, phase_margin_reset_deg = 23.906, unity_gain_reset_mhz = 127.61
     - shaper_phase_margin met (50.5838)
     - ``signoff sim -j 1 signoff/channel.toml shaper_loop --corner ff_1v32_125 --at temp=-40 --out build/crossings/runs/ff_1v32_m40/shaper_loop``
   * - shaper_loop
     - ss_bcs_1v08_m40
     - bias_ua = 7.6346, unity = 6.7059e+07, phase_unity = -125.24, unity_reset = 1.0372e+08, phase_reset = -159.94, phase_margin_deg = 54.765, unity_gain_mhz = 67.059, dc_gain_db = 54.023, phase_margin_reset_deg = 20.061, unity_gain_reset_mhz = 103.72
     - shaper_phase_margin met (54.7648)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ss_bcs_1v08_m40 --out build/crossings/runs/ss_bcs_1v08_m40/shaper_loop``
   * - shaper_loop
     - ss_bcs_1v08_125
     - bias_ua = 12.835, unity = 4.7128e+07, phase_unity = -115.48, unity_reset = 7.7803e+07, phase_reset = -145.23, phase_margin_deg = 64.516, unity_gain_mhz = 47.128, dc_gain_db = 41.987, phase_margin_reset_deg = 34.766, unity_gain_reset_mhz = 77.803
     - shaper_phase_margin met (64.5165)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ss_bcs_1v08_125 --out build/crossings/runs/ss_bcs_1v08_125/shaper_loop``
   * - shaper_loop
     - ff_wcs_1v32_m40
     - bias_ua = 7.6937, unity = 8.167e+07, phase_unity = -123.78, unity_reset = 1.0452e+08, phase_reset = -146.17, phase_margin_deg = 56.217, unity_gain_mhz = 81.67, dc_gain_db = 58.548, phase_margin_reset_deg = 33.835, unity_gain_reset_mhz = 104.52
     - shaper_phase_margin met (56.2171)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ff_wcs_1v32_m40 --out build/crossings/runs/ff_wcs_1v32_m40/shaper_loop``
   * - shaper_loop
     - ff_wcs_1v32_125
     - bias_ua = 14.311, unity = 6.6654e+07, phase_unity = -117.91, unity_reset = 9.1831e+07, phase_reset = -143.15, phase_margin_deg = 62.091, unity_gain_mhz = 66.654, dc_gain_db = 54.763, phase_margin_reset_deg = 36.851, unity_gain_reset_mhz = 91.831
     - shaper_phase_margin met (62.0914)
     - ``signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ff_wcs_1v32_125 --out build/crossings/runs/ff_wcs_1v32_125/shaper_loop``
   * - thresholds
     - ss_1v32_m40
     - baseline = 0.79806, lower_trip = 0.79075, upper_trip = 0.77977, quiet = 0.79806, lowest = 0.77383, gain_mv_per_fc = 4.8473, lower_error_fc = 0.0082417, upper_error_fc = 0.27392
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ss_1v08_m40 --at vdd=1.32 --samples 0 --out build/crossings/runs/ss_1v32_m40/thresholds``
   * - thresholds
     - ss_1v32_125
     - baseline = 0.79785, lower_trip = 0.79099, upper_trip = 0.78005, quiet = 0.79785, lowest = 0.77392, gain_mv_per_fc = 4.7866, lower_error_fc = -0.065761, upper_error_fc = 0.2181
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ss_1v08_125 --at vdd=1.32 --samples 0 --out build/crossings/runs/ss_1v32_125/thresholds``
   * - thresholds
     - ff_1v08_m40
     - baseline = 0.79775, lower_trip = 0.7905, upper_trip = 0.77944, quiet = 0.79775, lowest = 0.76906, gain_mv_per_fc = 5.7373, lower_error_fc = -0.2361, upper_error_fc = -0.30903
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --samples 0 --out build/crossings/runs/ff_1v08_m40/thresholds``
   * - thresholds
     - ff_1v08_125
     - baseline = 0.79718, lower_trip = 0.79269, upper_trip = 0.78127, quiet = 0.79718, lowest = 0.77062, gain_mv_per_fc = 5.3119, lower_error_fc = -0.65608, upper_error_fc = -0.50569
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ff_1v32_125 --at vdd=1.08 --samples 0 --out build/crossings/runs/ff_1v08_125/thresholds``
   * - thresholds
     - ff_1v32_m40
     - baseline = 0.79802, lower_trip = 0.79072, upper_trip = 0.77967, quiet = 0.79802, lowest = 0.76882, gain_mv_per_fc = 5.8396, lower_error_fc = -0.2506, upper_error_fc = -0.35729
     - not judged, its rows need samples
     - ``signoff sim -j 1 signoff/channel.toml thresholds --corner ff_1v32_125 --at temp=-40 --samples 0 --out build/crossings/runs/ff_1v32_m40/thresholds``
   * - thresholds
     - ss_bcs_1v08_m40
     - baseline = 0.79764, lower_trip = 0.79029, upper_trip = 0.77924, quiet = 0.79764, lowest = 0.7694, gain_mv_per_fc = 5.648, lower_error_fc = -0.19842, upper_error_fc = -0.24138
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ss_bcs_1v08_m40 --samples 0 --out build/crossings/runs/ss_bcs_1v08_m40/thresholds``
   * - thresholds
     - ss_bcs_1v08_125
     - baseline = 0.7966, lower_trip = 0.7907, upper_trip = 0.7797, quiet = 0.7966, lowest = 0.76951, gain_mv_per_fc = 5.4183, lower_error_fc = -0.41035, upper_error_fc = -0.37996
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ss_bcs_1v08_125 --samples 0 --out build/crossings/runs/ss_bcs_1v08_125/thresholds``
   * - thresholds
     - ff_wcs_1v32_m40
     - baseline = 0.79816, lower_trip = 0.79093, upper_trip = 0.77995, quiet = 0.79816, lowest = 0.7737, gain_mv_per_fc = 4.8903, lower_error_fc = -0.02296, upper_error_fc = 0.22327
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ff_wcs_1v32_m40 --samples 0 --out build/crossings/runs/ff_wcs_1v32_m40/thresholds``
   * - thresholds
     - ff_wcs_1v32_125
     - baseline = 0.79801, lower_trip = 0.79132, upper_trip = 0.78038, quiet = 0.79801, lowest = 0.77475, gain_mv_per_fc = 4.651, lower_error_fc = -0.062705, upper_error_fc = 0.29019
     - not judged, its rows need samples
     - ``signoff sim -j 1 build/crossings/crossings.toml thresholds --corner ff_wcs_1v32_125 --samples 0 --out build/crossings/runs/ff_wcs_1v32_125/thresholds``
   * - peaking
     - ss_1v32_m40
     - peak_mv = 96.934, peak_time_ns = 60.619
     - peaking_time met (60.619)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ss_1v08_m40 --at vdd=1.32 --out build/crossings/runs/ss_1v32_m40/peaking``
   * - peaking
     - ss_1v32_125
     - peak_mv = 95.984, peak_time_ns = 60.448
     - peaking_time met (60.4479)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ss_1v08_125 --at vdd=1.32 --out build/crossings/runs/ss_1v32_125/peaking``
   * - peaking
     - ff_1v08_m40
     - peak_mv = 115.05, peak_time_ns = 41.915
     - peaking_time met (41.9146)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ff_1v32_125 --at vdd=1.08 --at temp=-40 --out build/crossings/runs/ff_1v08_m40/peaking``
   * - peaking
     - ff_1v08_125
     - peak_mv = 108.11, peak_time_ns = 42.066
     - peaking_time met (42.0657)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ff_1v32_125 --at vdd=1.08 --out build/crossings/runs/ff_1v08_125/peaking``
   * - peaking
     - ff_1v32_m40
     - peak_mv = 116.81, peak_time_ns = 40.822
     - peaking_time met (40.8225)
     - ``signoff sim -j 1 signoff/channel.toml peaking --corner ff_1v32_125 --at temp=-40 --out build/crossings/runs/ff_1v32_m40/peaking``
   * - peaking
     - ss_bcs_1v08_m40
     - peak_mv = 112.96, peak_time_ns = 43.601
     - peaking_time met (43.6009)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ss_bcs_1v08_m40 --out build/crossings/runs/ss_bcs_1v08_m40/peaking``
   * - peaking
     - ss_bcs_1v08_125
     - peak_mv = 109.02, peak_time_ns = 44.18
     - peaking_time met (44.1798)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ss_bcs_1v08_125 --out build/crossings/runs/ss_bcs_1v08_125/peaking``
   * - peaking
     - ff_wcs_1v32_m40
     - peak_mv = 97.802, peak_time_ns = 59.055
     - peaking_time met (59.0548)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ff_wcs_1v32_m40 --out build/crossings/runs/ff_wcs_1v32_m40/peaking``
   * - peaking
     - ff_wcs_1v32_125
     - peak_mv = 94.211, peak_time_ns = 59.161
     - peaking_time met (59.1606)
     - ``signoff sim -j 1 build/crossings/crossings.toml peaking --corner ff_wcs_1v32_125 --out build/crossings/runs/ff_wcs_1v32_125/peaking``

Notes
-----

- Peaking stays inside 36 to 68 ns at every crossing, from 40.8 ns (fast
  process, 1.32 V, -40 C) to 60.6 ns (slow process, 1.32 V, -40 C).
- The nominal threshold errors stay within -0.66 and +0.29 fC. The largest is
  the lower threshold at fast process, 1.08 V and 125 C, where the
  discriminators trip short of their taps. Mismatch is run at the typical
  corner only, as the specification sets it, so the crossings carry no
  3 sigma figure. An earlier design of the shaper op-amp, run by hand with
  30 samples at that crossing, voided two samples in which the lower
  discriminator was high at idle. That run is not repeated here.
- The shaper's phase margin with S2 and S3 closed (``phase_margin_reset_deg``)
  falls to 20.1 degrees at the slow process with bcs passives at -40 C and to
  23.9 degrees at the fast process, 1.32 V and -40 C. No locked row holds it,
  and it stands in ``signoff/pending``.
- ``csa_loop`` takes its operating point with S1's boost capacitor
  uncharged, so its reset-mode figures use 0.68 to 1.02 V of gate drive
  (``reset_switch_vgs_op``) instead of the bootstrapped drive of a transient.
- The gain moves from 4.65 to 5.84 mV/fC across the crossings while the taps
  stay fixed in millivolts, which accounts for most of the spread in the
  nominal threshold errors.
- ``settle_us`` is 0 at every crossing because the bias settles before the
  10 us supply ramp ends, and the bench reports that as 0.

Shaper reset at the slow crossing
---------------------------------

With S2 and S3 closed the shaper op-amp runs in unity feedback and drives C1
through S2, so its margin there was the lowest of any loop (20.1 degrees at
ss_bcs_1v08_m40 in the table above). A second Miller capacitor of 0.36 pF
(``C2`` in ``shaper_amp``) now joins C1 through a PMOS switch at the output
while ``rst_shaper`` is asserted. The open loop is unchanged. We ran the
shaper's two figures at that crossing once on commit 97499b2, with the core
simulated from its extracted layout and the sequence of the benches (S1 7
cycles, S2 and S3 3 more, mask 3 more). The scratch configuration
``build/crossings/crossings.toml`` was written by ``write_scratch`` in
``bench/crossings.tcl`` alone, without the rest of the script:

.. code-block:: sh

   signoff sim -j 2 build/crossings/crossings.toml event_100fc shaper_loop --corner ss_bcs_1v08_m40 --samples 0

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Value
   * - shaper_loop
     - ``phase_margin_reset_deg``
     - 41.2 (at 97.0 MHz)
   * - shaper_loop
     - ``phase_margin_deg``
     - 55.4
   * - event_100fc
     - ``recovery_ns``
     - 86.8
   * - event_100fc
     - ``release_step_mv``
     - 0.94

The reset margin there was below the 45 degrees that the own row holds at
the four corners. A first cut with 0.51 pF gave 50.7 degrees at this crossing
but needed a longer S1 at ss_1v08_m40 (``doc/design_failures.rst``). The
event itself recovered as at the corners.

The folded op-amp with its NMOS output stage replaced that op-amp. We ran
``shaper_loop`` at the same crossing once more, on commit a965df9, with the
core extracted and the same scratch configuration:

.. code-block:: sh

   signoff sim -j 1 build/crossings/crossings.toml shaper_loop --corner ss_bcs_1v08_m40

It gives 56.9 degrees open (62.9 MHz) and 46.0 degrees with S2 and S3 closed
(87.0 MHz), and ``reset_plate`` rests 0.23 mV below the output. Only this
bench was run at this crossing, and the other crossings were not rerun with
the new op-amp.

Thresholds at fast process, low supply and hot
----------------------------------------------

At ff_1v32_125 with the supply at 1.08 V the lower discriminator used to trip
4.5 mV below the baseline instead of about 8 mV, and one of the 30 mismatch
samples had its lower comparator high at idle. The discriminator's output
stage then came to trip at its conversion stage's mirror voltage
(``doc/design_failures.rst``). A run of the thresholds bench there with its
30 fixed-seed samples, on commit 97499b2, gave a lower threshold spread of
-2.06 to +1.84 fC and an upper one of -1.26 to +1.52 fC at 3 sigma about the
mean, with nominal errors of -0.10 and +0.12 fC and no comparator high at
idle.

That spread came from the preamplifier's first stage, whose gain fell to
1.75 there against 10.6 at tt. Its rppd loads dropped the tail current
times the load, 0.395 V, which left the input pair and its cascode in
triode. This note had given the cause as a cascode gate that would need to
sit above vdd. That does not hold: the cascode's gate generator was itself
in triode at every corner and held the gate 26 mV under vdd. The first stage
now has PMOS loads whose gates sit a level shift below the common-mode node
of R1 and R2, and no cascode (``doc/design_failures.rst``). ``disc_gain``
holds its gain at 5 or more at the four corners.

We ran the same 30 samples once more on commit 559386f, with the bias,
ladder and discriminators from their schematics and the core from its
layout:

.. code-block:: sh

   signoff sim -j 2 signoff/channel.toml thresholds disc_gain --corner ff_1v32_125 --at vdd=1.08

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - 30 samples, 3 sigma about the mean
   * - ``lower_error_fc``
     - -0.05
     - -0.82 to +0.84
   * - ``upper_error_fc``
     - -0.18
     - -0.79 to +0.50
   * - ``idle_high``
     - 0
     - 0 in every sample
   * - ``first_gain`` (``disc_gain``)
     - 6.34
     -

Both thresholds stay within 1 fC at 3 sigma at this crossing, as the locked
rows require at tt. The shaper's baseline spreads with a sigma of 1.15 mV
and the discriminators' trip points with 0.89 mV.
