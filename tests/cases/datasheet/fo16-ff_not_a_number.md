<!-- Written by fo16/bench/spec_report.py (make corners) from build/signoff/fo16-ff; do not edit. -->
# signoff run signoff/fo16-ff.toml

Verdict: SIGNOFF PASS. Checks: spec pass.

| row | corner | value | unit |
|---|---|---|---|
| schmitt_vt_plus_tt | tt | 1.0412 | V |
| schmitt_vt_plus_ff | ff | 1.097 | V |
| schmitt_vt_minus_ff | ff | 0.799 | V |
| schmitt_hysteresis | ff | n/a | V |
| schmitt_hysteresis | tt | 0.2891 | V |
