# Divider testbench numbered a start-up runt as an edge

The divider testbench numbered output edges from the first crossing of mid-rail and compared period k with word k of its ratio ring. At ss and -40 C a runt at start-up crossed mid-rail, every later period was compared with the wrong word, and the testbench reported 66 wrong periods for a divider that divided correctly.

The checker now counts an edge only when out rises through 80% after it last fell through 20%. At each edge it reads the word on the ratio pins, which is the word that the following period runs on, and it starts numbering at the first edge that carries the ring's first word after the settling words of 8, with two full periods of 8 before it. A word on the pins that is out of step with the ring counts as an error as well, so a ring that skipped a word cannot hide a ratio.

With bits 0 and 1 of the ratio swapped at the divider (in a copy of the testbench, not in the product), the checker found 16 wrong periods at 0.75 GHz, every one at a ratio that the swap changes (5, 6, 9, 10, 13 and 14). With the correct wiring the testbench found no wrong period in 108 at tt (25 C), at ss (125 C) and ff (-40 C), and at ss and -40 C, where the runt was first seen. Schematic.
