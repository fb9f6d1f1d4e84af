| bench | figure | value | row | limit | status | run folder |
|---|---|---|---|---|---|---|
| lpf | f0_mid_mhz | 2.4 |  |  | no row | tests/cases/crossings/runs/spec/lpf/fs_hot_lv |
| lpf | stop_db | 34.2 | main | >= 35 dB | MISSED: 34.2 | tests/cases/crossings/runs/spec/lpf/fs_hot_lv |
| lpf | pole_mhz | 36 | out_pole | >= 30 MHz | met | tests/cases/crossings/runs/spec/lpf/fs_hot_lv_temp_-40 |
| lpf | pole_mhz | 29.5 | out_pole | >= 30 MHz | MISSED: 29.5 | tests/cases/crossings/runs/spec/lpf/fs_hot_lv_temp_85 |
| lpf | stop_min_db | 33.9 | stopband (project) | >= 35 dB | MISSED: 33.9 | tests/cases/crossings/runs/spec/lpf/fs_hot_lv |
| lpf | stop_min_mhz_lo | 50.1 |  |  | no row | tests/cases/crossings/runs/spec/lpf/fs_hot_lv |
| lpf | stop_min_mhz_hi | 96 |  |  | no row | tests/cases/crossings/runs/spec/lpf/fs_hot_lv |
| startup | settle_us | 1.83, 0.57 | startup | <= 5 us | met | tests/cases/crossings/runs/spec/startup/fs_hot_lv |
| thd_code0 | code | 0 |  |  | no row | tests/cases/crossings/runs/spec/thd_code0/fs_hot_lv |
| thd_code0 | thd_pct | 1.62, 0.93 | thd at code 0 | <= 1 % | MISSED: 1.62 | tests/cases/crossings/runs/spec/thd_code0/fs_hot_lv |
