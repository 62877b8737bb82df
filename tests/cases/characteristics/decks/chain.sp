Chain through the whole core
.include $ROOT/tests/cases/characteristics/decks/core.spice
.include chain.inc
.end
