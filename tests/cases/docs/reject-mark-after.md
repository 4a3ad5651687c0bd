<!-- expect: typed by hand -->
# A mark that does not stand where the figures are

<!-- earlier design -->
*Earlier design (the first bias network): not remade by `make`, not this design's figures.*

The tables of this page are of the first bias network.
<!-- end earlier design -->

| rival | dac_rl_um |
|---|---|
| ce2 | 26.6 |
