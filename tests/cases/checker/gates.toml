# Gate cases of the checker (ovflow/report/test_gates.py, run by `make test`): for every row of
# the specification and each side of its limit, a figure one part in 10^3 past the limit (must
# fail) and one as far inside (must pass); over the three corners, one corner past while the
# other two pass, for each corner and side; the sign-off checks' counts (DRC violations, LVS
# mismatch) at 0 and 1; NaN and the infinities; a figure from a bench that does not measure its
# row (bench, where given: the bench that wrote the figure). expect: pass or fail.

[[case]]
name = "gain min just past"
row = "gain"
figure = "gain_db"
values = { typ = 14.985 }
expect = "fail"

[[case]]
name = "gain min just inside"
row = "gain"
figure = "gain_db"
values = { typ = 15.015 }
expect = "pass"

[[case]]
name = "gain min three corners, typ just past"
row = "gain"
figure = "gain_db"
values = { typ = 14.985, slow = 15.015, fast = 15.015 }
expect = "fail"

[[case]]
name = "gain min three corners, slow just past"
row = "gain"
figure = "gain_db"
values = { typ = 15.015, slow = 14.985, fast = 15.015 }
expect = "fail"

[[case]]
name = "gain min three corners, fast just past"
row = "gain"
figure = "gain_db"
values = { typ = 15.015, slow = 15.015, fast = 14.985 }
expect = "fail"

[[case]]
name = "gain min three corners all just inside"
row = "gain"
figure = "gain_db"
values = { typ = 15.015, slow = 15.015, fast = 15.015 }
expect = "pass"

[[case]]
name = "bw3db min just past"
row = "bw3db"
figure = "bw3db_ghz"
values = { typ = 5.994 }
expect = "fail"

[[case]]
name = "bw3db min just inside"
row = "bw3db"
figure = "bw3db_ghz"
values = { typ = 6.006 }
expect = "pass"

[[case]]
name = "bw3db min three corners, typ just past"
row = "bw3db"
figure = "bw3db_ghz"
values = { typ = 5.994, slow = 6.006, fast = 6.006 }
expect = "fail"

[[case]]
name = "bw3db min three corners, slow just past"
row = "bw3db"
figure = "bw3db_ghz"
values = { typ = 6.006, slow = 5.994, fast = 6.006 }
expect = "fail"

[[case]]
name = "bw3db min three corners, fast just past"
row = "bw3db"
figure = "bw3db_ghz"
values = { typ = 6.006, slow = 6.006, fast = 5.994 }
expect = "fail"

[[case]]
name = "bw3db min three corners all just inside"
row = "bw3db"
figure = "bw3db_ghz"
values = { typ = 6.006, slow = 6.006, fast = 6.006 }
expect = "pass"

[[case]]
name = "s11 max just past"
row = "s11"
figure = "s11_db"
values = { typ = -9.99 }
expect = "fail"

[[case]]
name = "s11 max just inside"
row = "s11"
figure = "s11_db"
values = { typ = -10.01 }
expect = "pass"

[[case]]
name = "s11 max three corners, typ just past"
row = "s11"
figure = "s11_db"
values = { typ = -9.99, slow = -10.01, fast = -10.01 }
expect = "fail"

[[case]]
name = "s11 max three corners, slow just past"
row = "s11"
figure = "s11_db"
values = { typ = -10.01, slow = -9.99, fast = -10.01 }
expect = "fail"

[[case]]
name = "s11 max three corners, fast just past"
row = "s11"
figure = "s11_db"
values = { typ = -10.01, slow = -10.01, fast = -9.99 }
expect = "fail"

[[case]]
name = "s11 max three corners all just inside"
row = "s11"
figure = "s11_db"
values = { typ = -10.01, slow = -10.01, fast = -10.01 }
expect = "pass"

[[case]]
name = "kmin min just past"
row = "kmin"
figure = "k_min"
values = { typ = 0.999 }
expect = "fail"

[[case]]
name = "kmin min just inside"
row = "kmin"
figure = "k_min"
values = { typ = 1.001 }
expect = "pass"

[[case]]
name = "kmin min three corners, typ just past"
row = "kmin"
figure = "k_min"
values = { typ = 0.999, slow = 1.001, fast = 1.001 }
expect = "fail"

[[case]]
name = "kmin min three corners, slow just past"
row = "kmin"
figure = "k_min"
values = { typ = 1.001, slow = 0.999, fast = 1.001 }
expect = "fail"

[[case]]
name = "kmin min three corners, fast just past"
row = "kmin"
figure = "k_min"
values = { typ = 1.001, slow = 1.001, fast = 0.999 }
expect = "fail"

[[case]]
name = "kmin min three corners all just inside"
row = "kmin"
figure = "k_min"
values = { typ = 1.001, slow = 1.001, fast = 1.001 }
expect = "pass"

[[case]]
name = "op1db min just past"
row = "op1db"
figure = "op1db_dbm"
values = { typ = 8.991 }
expect = "fail"

[[case]]
name = "op1db min just inside"
row = "op1db"
figure = "op1db_dbm"
values = { typ = 9.009 }
expect = "pass"

[[case]]
name = "op1db min three corners, typ just past"
row = "op1db"
figure = "op1db_dbm"
values = { typ = 8.991, slow = 9.009, fast = 9.009 }
expect = "fail"

[[case]]
name = "op1db min three corners, slow just past"
row = "op1db"
figure = "op1db_dbm"
values = { typ = 9.009, slow = 8.991, fast = 9.009 }
expect = "fail"

[[case]]
name = "op1db min three corners, fast just past"
row = "op1db"
figure = "op1db_dbm"
values = { typ = 9.009, slow = 9.009, fast = 8.991 }
expect = "fail"

[[case]]
name = "op1db min three corners all just inside"
row = "op1db"
figure = "op1db_dbm"
values = { typ = 9.009, slow = 9.009, fast = 9.009 }
expect = "pass"

[[case]]
name = "psat min just past"
row = "psat"
figure = "psat_dbm"
values = { typ = 11.988 }
expect = "fail"

[[case]]
name = "psat min just inside"
row = "psat"
figure = "psat_dbm"
values = { typ = 12.012 }
expect = "pass"

[[case]]
name = "psat min three corners, typ just past"
row = "psat"
figure = "psat_dbm"
values = { typ = 11.988, slow = 12.012, fast = 12.012 }
expect = "fail"

[[case]]
name = "psat min three corners, slow just past"
row = "psat"
figure = "psat_dbm"
values = { typ = 12.012, slow = 11.988, fast = 12.012 }
expect = "fail"

[[case]]
name = "psat min three corners, fast just past"
row = "psat"
figure = "psat_dbm"
values = { typ = 12.012, slow = 12.012, fast = 11.988 }
expect = "fail"

[[case]]
name = "psat min three corners all just inside"
row = "psat"
figure = "psat_dbm"
values = { typ = 12.012, slow = 12.012, fast = 12.012 }
expect = "pass"

[[case]]
name = "pae min just past"
row = "pae"
figure = "pae_peak_pct"
values = { typ = 11.988 }
expect = "fail"

[[case]]
name = "pae min just inside"
row = "pae"
figure = "pae_peak_pct"
values = { typ = 12.012 }
expect = "pass"

[[case]]
name = "pae min three corners, typ just past"
row = "pae"
figure = "pae_peak_pct"
values = { typ = 11.988, slow = 12.012, fast = 12.012 }
expect = "fail"

[[case]]
name = "pae min three corners, slow just past"
row = "pae"
figure = "pae_peak_pct"
values = { typ = 12.012, slow = 11.988, fast = 12.012 }
expect = "fail"

[[case]]
name = "pae min three corners, fast just past"
row = "pae"
figure = "pae_peak_pct"
values = { typ = 12.012, slow = 12.012, fast = 11.988 }
expect = "fail"

[[case]]
name = "pae min three corners all just inside"
row = "pae"
figure = "pae_peak_pct"
values = { typ = 12.012, slow = 12.012, fast = 12.012 }
expect = "pass"

[[case]]
name = "iq max just past"
row = "iq"
figure = "iq_ma"
values = { typ = 40.04 }
expect = "fail"

[[case]]
name = "iq max just inside"
row = "iq"
figure = "iq_ma"
values = { typ = 39.96 }
expect = "pass"

[[case]]
name = "iq max three corners, typ just past"
row = "iq"
figure = "iq_ma"
values = { typ = 40.04, slow = 39.96, fast = 39.96 }
expect = "fail"

[[case]]
name = "iq max three corners, slow just past"
row = "iq"
figure = "iq_ma"
values = { typ = 39.96, slow = 40.04, fast = 39.96 }
expect = "fail"

[[case]]
name = "iq max three corners, fast just past"
row = "iq"
figure = "iq_ma"
values = { typ = 39.96, slow = 39.96, fast = 40.04 }
expect = "fail"

[[case]]
name = "iq max three corners all just inside"
row = "iq"
figure = "iq_ma"
values = { typ = 39.96, slow = 39.96, fast = 39.96 }
expect = "pass"

[[case]]
name = "trim absmax just past (positive)"
row = "trim"
figure = "trim_err_pct"
values = { typ = 5.005 }
expect = "fail"

[[case]]
name = "trim absmax just inside (positive)"
row = "trim"
figure = "trim_err_pct"
values = { typ = 4.995 }
expect = "pass"

[[case]]
name = "trim absmax three corners, typ just past (positive)"
row = "trim"
figure = "trim_err_pct"
values = { typ = 5.005, slow = 4.995, fast = 4.995 }
expect = "fail"

[[case]]
name = "trim absmax three corners, slow just past (positive)"
row = "trim"
figure = "trim_err_pct"
values = { typ = 4.995, slow = 5.005, fast = 4.995 }
expect = "fail"

[[case]]
name = "trim absmax three corners, fast just past (positive)"
row = "trim"
figure = "trim_err_pct"
values = { typ = 4.995, slow = 4.995, fast = 5.005 }
expect = "fail"

[[case]]
name = "trim absmax three corners all just inside (positive)"
row = "trim"
figure = "trim_err_pct"
values = { typ = 4.995, slow = 4.995, fast = 4.995 }
expect = "pass"

[[case]]
name = "trim absmax just past (negative)"
row = "trim"
figure = "trim_err_pct"
values = { typ = -5.005 }
expect = "fail"

[[case]]
name = "trim absmax just inside (negative)"
row = "trim"
figure = "trim_err_pct"
values = { typ = -4.995 }
expect = "pass"

[[case]]
name = "trim absmax three corners, typ just past (negative)"
row = "trim"
figure = "trim_err_pct"
values = { typ = -5.005, slow = -4.995, fast = -4.995 }
expect = "fail"

[[case]]
name = "trim absmax three corners, slow just past (negative)"
row = "trim"
figure = "trim_err_pct"
values = { typ = -4.995, slow = -5.005, fast = -4.995 }
expect = "fail"

[[case]]
name = "trim absmax three corners, fast just past (negative)"
row = "trim"
figure = "trim_err_pct"
values = { typ = -4.995, slow = -4.995, fast = -5.005 }
expect = "fail"

[[case]]
name = "trim absmax three corners all just inside (negative)"
row = "trim"
figure = "trim_err_pct"
values = { typ = -4.995, slow = -4.995, fast = -4.995 }
expect = "pass"

[[case]]
name = "spread max just past"
row = "spread"
figure = "spread_3sigma_pct"
values = { typ = 10.01 }
expect = "fail"

[[case]]
name = "spread max just inside"
row = "spread"
figure = "spread_3sigma_pct"
values = { typ = 9.99 }
expect = "pass"

[[case]]
name = "spread max three corners, typ just past"
row = "spread"
figure = "spread_3sigma_pct"
values = { typ = 10.01, slow = 9.99, fast = 9.99 }
expect = "fail"

[[case]]
name = "spread max three corners, slow just past"
row = "spread"
figure = "spread_3sigma_pct"
values = { typ = 9.99, slow = 10.01, fast = 9.99 }
expect = "fail"

[[case]]
name = "spread max three corners, fast just past"
row = "spread"
figure = "spread_3sigma_pct"
values = { typ = 9.99, slow = 9.99, fast = 10.01 }
expect = "fail"

[[case]]
name = "spread max three corners all just inside"
row = "spread"
figure = "spread_3sigma_pct"
values = { typ = 9.99, slow = 9.99, fast = 9.99 }
expect = "pass"

[[case]]
name = "area max just past"
row = "area"
figure = "area_mm2"
values = { typ = 0.5005 }
expect = "fail"

[[case]]
name = "area max just inside"
row = "area"
figure = "area_mm2"
values = { typ = 0.4995 }
expect = "pass"

[[case]]
name = "area max three corners, typ just past"
row = "area"
figure = "area_mm2"
values = { typ = 0.5005, slow = 0.4995, fast = 0.4995 }
expect = "fail"

[[case]]
name = "area max three corners, slow just past"
row = "area"
figure = "area_mm2"
values = { typ = 0.4995, slow = 0.5005, fast = 0.4995 }
expect = "fail"

[[case]]
name = "area max three corners, fast just past"
row = "area"
figure = "area_mm2"
values = { typ = 0.4995, slow = 0.4995, fast = 0.5005 }
expect = "fail"

[[case]]
name = "area max three corners all just inside"
row = "area"
figure = "area_mm2"
values = { typ = 0.4995, slow = 0.4995, fast = 0.4995 }
expect = "pass"

[[case]]
name = "stress max just past"
row = "stress"
figure = "stress_ratio"
values = { typ = 1.001 }
expect = "fail"

[[case]]
name = "stress max just inside"
row = "stress"
figure = "stress_ratio"
values = { typ = 0.999 }
expect = "pass"

[[case]]
name = "stress max three corners, typ just past"
row = "stress"
figure = "stress_ratio"
values = { typ = 1.001, slow = 0.999, fast = 0.999 }
expect = "fail"

[[case]]
name = "stress max three corners, slow just past"
row = "stress"
figure = "stress_ratio"
values = { typ = 0.999, slow = 1.001, fast = 0.999 }
expect = "fail"

[[case]]
name = "stress max three corners, fast just past"
row = "stress"
figure = "stress_ratio"
values = { typ = 0.999, slow = 0.999, fast = 1.001 }
expect = "fail"

[[case]]
name = "stress max three corners all just inside"
row = "stress"
figure = "stress_ratio"
values = { typ = 0.999, slow = 0.999, fast = 0.999 }
expect = "pass"

[[case]]
name = "drc clean"
row = "drc"
figure = "drc_violations"
values = { layout = 0.0 }
expect = "pass"

[[case]]
name = "drc one past"
row = "drc"
figure = "drc_violations"
values = { layout = 1.0 }
expect = "fail"

[[case]]
name = "lvs clean"
row = "lvs"
figure = "lvs_mismatch"
values = { layout = 0.0 }
expect = "pass"

[[case]]
name = "lvs one past"
row = "lvs"
figure = "lvs_mismatch"
values = { layout = 1.0 }
expect = "fail"

[[case]]
name = "gain nan"
row = "gain"
figure = "gain_db"
values = { typ = "nan" }
expect = "fail"

[[case]]
name = "gain inf"
row = "gain"
figure = "gain_db"
values = { typ = "inf" }
expect = "fail"

[[case]]
name = "gain -inf"
row = "gain"
figure = "gain_db"
values = { typ = "-inf" }
expect = "fail"

[[case]]
name = "gain nan at one corner of three"
row = "gain"
figure = "gain_db"
values = { typ = "nan", slow = 16.0, fast = 16.0 }
expect = "fail"

[[case]]
name = "iq nan"
row = "iq"
figure = "iq_ma"
values = { typ = "nan" }
expect = "fail"

[[case]]
name = "iq inf"
row = "iq"
figure = "iq_ma"
values = { typ = "inf" }
expect = "fail"

[[case]]
name = "iq -inf"
row = "iq"
figure = "iq_ma"
values = { typ = "-inf" }
expect = "fail"

[[case]]
name = "iq nan at one corner of three"
row = "iq"
figure = "iq_ma"
values = { typ = "nan", slow = 30.0, fast = 30.0 }
expect = "fail"

[[case]]
name = "trim nan"
row = "trim"
figure = "trim_err_pct"
values = { typ = "nan" }
expect = "fail"

[[case]]
name = "trim inf"
row = "trim"
figure = "trim_err_pct"
values = { typ = "inf" }
expect = "fail"

[[case]]
name = "trim -inf"
row = "trim"
figure = "trim_err_pct"
values = { typ = "-inf" }
expect = "fail"

[[case]]
name = "trim nan at one corner of three"
row = "trim"
figure = "trim_err_pct"
values = { typ = "nan", slow = 1.0, fast = 1.0 }
expect = "fail"

# The K row's terms: the common-mode K of a differential block (kcc_min) beside its
# differential K (k_min); the row fails when either fails, at any corner, and a K on its limit
# fails (K > 1). `others` gives the other term's value at every corner of the case.
[[case]]
name = "kmin on its limit (K > 1 is strict)"
row = "kmin"
figure = "k_min"
values = { typ = 1.0 }
expect = "fail"

[[case]]
name = "kmin on its limit at slow, the rest inside"
row = "kmin"
figure = "k_min"
values = { typ = 2.0, slow = 1.0, fast = 2.0 }
expect = "fail"

[[case]]
name = "kcc_min just past at typ, k_min inside"
row = "kmin"
figure = "kcc_min"
values = { typ = 0.999, slow = 1.001, fast = 1.001 }
others = { k_min = 2.0 }
expect = "fail"

[[case]]
name = "kcc_min just past at slow, k_min inside"
row = "kmin"
figure = "kcc_min"
values = { typ = 1.001, slow = 0.999, fast = 1.001 }
others = { k_min = 2.0 }
expect = "fail"

[[case]]
name = "kcc_min just past at fast, k_min inside"
row = "kmin"
figure = "kcc_min"
values = { typ = 1.001, slow = 1.001, fast = 0.999 }
others = { k_min = 2.0 }
expect = "fail"

[[case]]
name = "kcc_min on its limit at fast, k_min inside"
row = "kmin"
figure = "kcc_min"
values = { typ = 2.0, slow = 2.0, fast = 1.0 }
others = { k_min = 2.0 }
expect = "fail"

[[case]]
name = "kcc_min just inside everywhere, k_min inside"
row = "kmin"
figure = "kcc_min"
values = { typ = 1.001, slow = 1.001, fast = 1.001 }
others = { k_min = 2.0 }
expect = "pass"

[[case]]
name = "k_min just past at fast, kcc_min inside"
row = "kmin"
figure = "k_min"
values = { typ = 1.001, slow = 1.001, fast = 0.999 }
others = { kcc_min = 2.0 }
expect = "fail"

[[case]]
name = "kcc_min nan at slow, k_min inside"
row = "kmin"
figure = "kcc_min"
values = { typ = 2.0, slow = "nan", fast = 2.0 }
others = { k_min = 2.0 }
expect = "fail"

# The area row is measured by a layout only (spec/spec.toml measured_by): an area well inside
# its limit from the sizing's estimate, or from a bench that names none, does not pass.
[[case]]
name = "area well inside, from the sizing's estimate"
row = "area"
figure = "area_mm2"
bench = "sizing estimate"
values = { typ = 0.25 }
expect = "fail"

[[case]]
name = "area well inside, from an unnamed bench"
row = "area"
figure = "area_mm2"
bench = ""
values = { typ = 0.25 }
expect = "fail"
