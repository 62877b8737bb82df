Rectifier alone
.include $ROOT/tests/cases/characteristics/decks/match.inc
XMATCH src RFIN match
XRECT RFIN VRECT VREF 0 labhar_rect
.end
