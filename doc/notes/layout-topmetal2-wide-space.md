# TopMetal2 stripes crossed the wide-line width

## Symptom
After the rails were reworked for less capacitance, DRC passed but the project's rule script
(railclamp.rules) counted one wide-line spacing fault on TopMetal2.

## Cause
The VDD and VSS stripes had grown to 5.4 um. A TopMetal2 line wider than 5 um needs 5 um of
space over a run above 50 um, and the stripes of the two rails run side by side for the whole
array, 3.6 um apart. The kit's deck does not flag this rule by default.

## Fix
The stripes are 4.9 um wide and 4.1 um apart. The rail resistance rose from 0.081 to 0.083 Ohm.
