# d2c mismatch seed

The first offset run gave exactly the same trip points for every seed. The development header written by the simulation helper already carries `.option seed=1`, ngspice keeps the first seed option it reads and warns about the rest, and the deck's own seed line came after the header include.

The mismatch decks now put `.option seed=N` directly under the title line, ahead of the header include. The bench also fails when the offsets of all seeds come out identical.
