Trim flow stopped at the power grid
===================================

The first run of the trim register's flow used a 50 by 50 um core, and the
power grid stage stopped with PDN-0185: the platform's TopMetal1 straps start
13.6 um into the core and need 40 um of width with their spacing, so 49.4 um
was too little. The core is now 60 by 60 um in a 100 by 100 um die, which
leaves room for one strap pair inside the TopMetal rings
(``flow/labhar_trim/config.mk``).

The first DRC of that layout, the flow's own ``make drc`` with the
platform's minimal deck, gave 15 markers. Every one was a global or windowed
density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2),
which a 100 um block without fill cannot meet. Turning on the flow's metal
fill only cleared the two TopMetal rules. Density is met on the filled chip,
so the flow now runs the kit's full deck without density rules and with its
antenna rules, which is clean.
