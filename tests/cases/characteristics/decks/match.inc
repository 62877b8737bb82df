* L-match
.subckt match SRC RFIN
L1 SRC RFIN 10n
C1 RFIN 0 1p
.ends match
