# CDU

## Hand calculation

| figure | estimate | bench at tt | intermediate terms |
|---|---|---|---|
| alpha_p | 0.9976 | 0.9969 | |
| alpha_n | O.9935 | 0.9935 | |
| bw_p_mhz | 204 | 251 | |
| bw_n_mhz | 414 | 396 | |
