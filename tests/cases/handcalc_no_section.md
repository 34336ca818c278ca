# CDU

## Results

| figure | estimate | bench at tt |
|---|---|---|
| alpha_p | 0.9976 | 0.9969 |
| alpha_n | 0.9935 | 0.9935 |
| bw_p_mhz | 204 | 251 |
| bw_n_mhz | 414 | 396 |
