* ==============================================================================
* rf_diodes.spice : dual ESD diodes on the RF pad
* ==============================================================================
* The ESD diode cells are used because their cards model forward conduction.
* The kit's antenna diodes are modelled for reverse bias only, so the pad's
* return of current would never be simulated with them.
*
* Each cell also holds a substrate diode (dsub_2kv, anode VSS, cathode VDD) of
* about 22 fF at zero bias, 12 fF at 1.2 V. It adds no load to RFPAD. It leaks
* from VDD to VSS, 3.5 nA a cell at 125 C and 0.04 pA at 27 C, which is almost
* all of the pair's leakage, and it conducts once VSS is driven above VDD. Its
* 10 V breakdown also limits how far a pad pulse may lift VDD above VSS.

.subckt rf_diodes RFPAD VDD VSS

* pad diodes
xup   VDD RFPAD VSS diodevdd_2kv     $ smallest ESD cell; a 4 kV pair misses 100 fF and the leakage share
xdown VDD RFPAD VSS diodevss_2kv     $ smallest ESD cell; 27 fF at VDD/2

.ends rf_diodes
