LABHAR chain_m6: -6 dBm at 915 MHz through the L-match, 10 uA load, storage node from 1.8 V
.include $ROOT/ip/labhar_core.spice
.include $ROOT/benches/lmatch.inc
.param prf_dbm=-6
.include $ROOT/benches/chain.inc
.end
