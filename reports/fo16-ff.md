<!-- Written by fo16/bench/spec_report.py (make corners) from build/signoff/fo16-ff; do not edit. -->
# signoff run signoff/fo16-ff.toml

Verdict: SIGNOFF PASS. Checks: lock pass, drc pass, abutment pass, lvs pass, pex pass, lef pass, original pass, routed pass, logic pass, liberty pass, arcs pass, spec pass, rebuilt pass, goals pass, faults pass.

| row | corner | value | unit |
|---|---|---|---|
| schmitt_vt_plus_tt | tt | 1.041801 | V |
| schmitt_vt_plus_ss | ss | 0.9599425 | V |
| schmitt_vt_minus_tt | tt | 0.7510161 | V |
| schmitt_vt_minus_ss | ss | 0.6988118 | V |
| schmitt_hysteresis | tt | 0.2907849 | V |
| schmitt_hysteresis | ss | 0.2611307 | V |
| schmitt_hysteresis | ff | 0.3042213 | V |
| rails_fo16_tap_1 | tt | 0.0 | nA |
| rails_fo16_tap_1 | ss | 0.0 | nA |
| rails_fo16_tap_1 | ff | 0.0 | nA |
| rails_fo16_fill_1 | tt | 0.0 | nA |
| rails_fo16_fill_1 | ss | 0.0 | nA |
| rails_fo16_fill_1 | ff | 0.0 | nA |
| rails_fo16_fill_4 | tt | 0.0 | nA |
| rails_fo16_fill_4 | ss | 0.0 | nA |
| rails_fo16_fill_4 | ff | 0.0 | nA |
| esd_clamp_up | tt | 0.94072297981 | V |
| esd_clamp_up | ss | 0.76668050912 | V |
| esd_clamp_down | tt | 0.86521265422 | V |
| esd_clamp_down | ss | 0.75708635208 | V |
| esd_leakage | tt | 0.0018048681088 | nA |
| esd_leakage | ss | 0.026982741603 | nA |
| esd_leakage | ff | 0.0019500003355 | nA |
| schmitt_vt_plus_ff | ff | 1.100529 | V |
| schmitt_vt_minus_ff | ff | 0.7963077 | V |
| esd_clamp_up_ff | ff | 1.0750934929 | V |
| esd_clamp_down_ff | ff | 0.92548959305 | V |
