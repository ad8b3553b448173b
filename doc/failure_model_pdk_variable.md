# Hand-run decks that find no transistor model

A hand-run deck that includes the kit's corner libraries can stop with "Unknown model type psp103va" and "Unable to find definition of model". The kit's `.spiceinit` loads the PSP and resistor OSDI models from `$PDK_ROOT/$PDK`, and a shell that has `PDK` set to another kit loads nothing. Set `PDK=ihp-sg13g2` before you run ngspice by hand. The sign-off command sets it for its own runs, so benches are not affected.
