<!-- expect: typed by hand -->
# A datasheet with a table typed from a run

## Measured (long form, 30 runs)

| array | spread % | dT K |
|---|---|---|
| pa_ce2_output | 11.95 / 11.94 | 9.8 / 11.2 |
