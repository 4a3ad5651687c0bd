<!-- expect: heading inside an earlier-design region -->
# Stale figures named in a preface only

<!-- earlier design -->
*Earlier design (the first bias network): not remade by `make`, not this design's figures.*

The numbers below were measured on the first bias network.

## Centring

| rival | dac_rl_um |
|---|---|
| ce2 | 26.6 |
<!-- end earlier design -->
