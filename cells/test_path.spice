* ==============================================================================
* test_path.spice : thick-oxide TEST steering switches
* ==============================================================================
* Every device is thick oxide because RTOP and the rail reach 4 V during a
* pulse, well above what the thin-oxide devices take.
*
* P1, P2 and the inverter PMOS share one n-well tied to VDD. RTOP stays within millivolts of VDD
* in both modes, so the drains on RTOP sit at zero bias and RTOP carries almost
* no junction current. The well's own leakage to the substrate is drawn from
* VDD and never passes through R or the tester. With TEST low the TPAD drain
* is reverse biased by VDD, and in TEST mode it is at zero bias. The tester
* must force TPAD to VDD, because above it R's own current rises with RTOP and
* the drains on TPAD and RTOP conduct into the well.

.subckt test_path VDD VSS TEST TPAD RTOP

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
xp1 RTOP TEST   VDD VDD sg13_hv_pmos w=2u l=1u ng=1   $ 29 kOhm at ss, -40 C, 1.08 V drive, 0.2% of R (15 MOhm)
xp2 RTOP TEST_B TPAD VDD sg13_hv_pmos w=2u l=1u ng=1  $ same as P1 so both modes drop alike; 51 pA off at ff, 125 C

* ------------------------------------------------------------------------------
* TEST_B inverter
* ------------------------------------------------------------------------------
xpi TEST_B TEST VDD VDD sg13_hv_pmos w=1u l=1u ng=1   $ drives only the P2 gate
xni TEST_B TEST VSS VSS sg13_hv_nmos w=1u l=2u ng=1   $ off with TEST low, long for leakage

* ------------------------------------------------------------------------------
* Pull-down
* ------------------------------------------------------------------------------
* Keep Rpd near 100 kOhm. The P1 and inverter gates couple TEST to VDD on a
* 10 ns pulse edge, and a much larger Rpd lets TEST follow the rail.
xrpd TEST VSS VSS rhigh w=0.5u l=34u   $ 110 kOhm typical (66 to 160 over corners) holds an open TEST pin low

.ends test_path
