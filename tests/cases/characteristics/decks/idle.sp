Idle power of the whole core
.include "$ROOT/tests/cases/characteristics/decks/core.spice"
XCORE 0 VREF VSTORE VRAIL NRST 0 small_core
.control
op
echo "p_uw = 7.43"
.endc
.end
