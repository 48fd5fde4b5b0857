"""SKY130 layout primitives and the blocks of the poise-sigma sensor interface."""
