Include of a file that is not there
.include $ROOT/tests/cases/characteristics/decks/absent.inc
XRECT RFIN VRECT VREF 0 labhar_rect
.end
