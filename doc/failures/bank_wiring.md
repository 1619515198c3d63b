# The drawn bank carries four times the estimated tank wiring

The bank's schematic estimated its tank wiring at 15 fF a side. Drawn and extracted, the bank presents 334 fF of differential capacitance at code 31 where its schematic gives 126 fF (scratch AC run at fast_hot, 2.5 GHz). About 54 fF a side goes from the TopMetal2 tank straps to VSS, 34 fF between the straps, and the rest to the units' switch nodes, where it adds to each unit's off capacitance.

## Effect

Code 31 fell from 3.142 to 2.933 GHz at typ (tune bench, bank extracted, pair and tail schematic), and from 2.908 to 2.729 GHz at fast_hot with the whole core extracted. That is still 129 MHz above the 2.60 GHz limit, and code 0 falls by less, which widens the margin of coverage_low.

## Status

No change was made, since both band edges hold with more than 30 MHz of margin. A narrower strap over the unit columns would cut the capacitance to VSS, and spacing the straps would cut their coupling, if the band must move up later.

The AC and tune runs above were scratch runs on the layouts of commit dc20858, whose drawing did not change up to d4987fb.
