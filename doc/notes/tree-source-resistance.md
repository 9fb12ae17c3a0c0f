# Source resistance of the tree output taken at the wrong corner and code

The tree's path resistance was first recorded at ss_cold and tt only, and ss_cold (18.6 kohm at code 255) was called the worst, on the view that a cold threshold sets the resistance of a switch. At 125 C the loss of mobility outweighs the lower threshold, so ss_hot gives 37.5 kohm at code 255 (4.7 kohm a switch), twice the cold figure. The buffer bench placed its input behind 20 kohm, and the unit switch's comment gave 1.9 kohm a switch.

The path is also not the whole source that the buffer sees. The tap's own resistance in the string adds to it, up to about 15 kohm near mid-scale and only 0.3 kohm at code 255, so the highest sum is not at the code with the worst path: at ss_hot it is 41.9 kohm at code 168 (26.8 kohm of path and 15.1 kohm of tap).

`make tree-ron` now runs tt, ss_hot, ss_cold, ff_cold and the crossing ff_3v6_hot_bcs, and prints the path plus the tap at every code, the tap's resistance taken from the string at the same corner. The buffer bench's input sits behind the worst sum, as two resistors that name their sources.

Simulating the path and the tap in one deck, with a second tree on the real string, did not finish its loaded sweep in 10 minutes at ss_hot, so the tap's resistance comes from a deck of the string alone, with 1 uA drawn out of the tap of each code.
