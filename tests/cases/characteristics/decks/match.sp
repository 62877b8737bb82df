Match alone
.include $ROOT/tests/cases/characteristics/decks/match.inc
XMATCH src RFIN match
.control
echo "labhar_rect is only named here"
.endc
.end
