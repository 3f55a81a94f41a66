# Model bench rows split by ngspice's notes, and a second state of the node deck

## Seen
Under signoff sim, three of five corners stopped with "unparsed node_row
line 'node_row 52 1.22925Note: Starting dynamic gmin stepping'". At slow_cold
the self-loaded OTAs' common mode jumped to +330 mV at codes 40 to 63.

## Cause
ngspice writes its notes to standard error and the echoed rows to standard
output. With both in one file, a note can land inside a row. The node deck
stepped through the codes from each last operating point, and from there the
solver found a second state with the nodes about 0.3 V above vcm.

## Fix
The bench keeps each deck's standard error in a file of its own (NAME.err)
and checks both files for errors. The node deck starts every operating point
from vcm with .nodeset.
