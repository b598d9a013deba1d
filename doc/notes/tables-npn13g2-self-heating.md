# npn13G2 tables: self-heating, gmin and the simulator floor

## 1. Problem

The first forward table gave exactly the same Vbe at 10 mA with selft=0 and selft=1.
In ngspice-45 an npn13G2 with selft=0 that shares a run with a selft=1 instance takes
on the heated instance's temperature-updated parameters. The order of the netlist
decides which instance is hit. The table below gives Ic of an Nx = 1 device at
Vbe = 1.0 V, Vce = 1 V, 27 C and hbt_typ.

| netlist | Ic, selft=0 device | Ic, selft=1 device |
|---|---|---|
| each device alone in its own run | 3.401 mA | 4.267 mA |
| selft=0 instance written before the selft=1 instance | 4.264 mA | 4.266 mA |
| selft=0 instance written after the selft=1 instance | 3.401 mA | 4.266 mA |

An instance temperature offset (dtemp=50 on one of two selft=0 devices) did not leak in
the same test. Two selft=1 devices of Nx = 1 and 4 in one run stayed within 1e-4 of
their values alone. Only these cases were run.

At 125 C every deck holding a selft=1 device printed `The temperature limiting function
received NaN`. With other devices in the same deck the operating point then went
through singular-matrix warnings, which stop the project's ngspice runner. At 27 C the
message appeared only with Vbe at zero.

The default gmin of 1e-12 S is placed across every junction. With the collector at
1.2 V and base, emitter and bn at 0 V it gave 3.61 pA into the collector of an Nx = 1
device at 27 C, against 7.28 fA from the card alone (gmin of 1e-18 S). At 125 C the two
agree within 5% (90.7 pA and 87.1 pA).

## 2. Fix

The isothermal deck holds only selft=0 devices, and each self-heated device of the
forward table runs alone in a deck of its own. Benches must never mix selft values in
one run. A `.nodeset` of 0 V on the thermal node of the heated device removed the NaN
message without changing the result (Ic at Vbe = 0.6 V agreed to ten digits). The
tables run with gmin at 1e-18 S. Lowering abstol to 1e-20 as well made the operating
point fail, so abstol stays at its default.

## 3. Reading the tables

Currents below about 1e-16 A are the solver's floor and have no physical weight. This
covers most of the -40 C leakage rows and the low-Vbe Gummel rows at -40 C.

Gummel rows with Vbc above Vbe place the collector below the grounded substrate, so the
collector-substrate junction conducts forward and isub turns negative. The string never
biases a device this way, so only rows with Vbe at or above Vbc apply to it.

At 125 C the collector-base leakage leaves through the base at Vce = 1 V. The net base
current comes close to zero at 1 nA to 2 nA of collector current, so the gain figures
there (4672 for Nx = 1 and -205 for Nx = 4 at 1 nA, hbt_bcs) have no meaning as current
gain.

At Vce = 1 V an Nx = 1 device saturates through its collector resistance before 10 mA
at hbt_wcs and -40 C (peak 9.0 mA isothermal, 9.2 mA self-heated). Its forward rows
stop at the peak, and no row is given for 10 mA.
