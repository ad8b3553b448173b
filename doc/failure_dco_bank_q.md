# Switched banks loaded the tank

With a 12 um coarse switch per unit and minimum pull-ups, the coarse bank had a Q of about 11 when on and 2 when off at 3.75 GHz, and the loaded tank fell from 240 to 179 ohm at the slow corner.
The start-up ratio was then 1.6.
Each coarse unit now has a 30 um switch and 0.5 um long pull-ups, which gives a bank Q of about 44 on and 25 off, and the loaded tank, clock buffer included, is about 207 ohm at the slow corner.
A weak pull-up settles slowly, so a coarse bit that turns off moves the frequency by several MHz over about 10 ns.
The DCO bench therefore turns coarse bits on in order and leaves a long window after the one step that turns bits off.
