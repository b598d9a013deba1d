# Well tap stack shorted R and RA to VDD

## Symptom
LVS found one rhigh where the schematic has two, and WELL and ANODE joined to VDD.

## Cause
The via stack that takes the n-well's tap row up to the VDD strap on Metal3 sat at the left
end of the row. Its Metal2 pad lay under the Metal2 leads that carry WELL and ANODE out of the
resistor block.

## Fix
The stack moved 2.5 um to the right, clear of the leads, which now cross the VDD strap on
different metals only.
