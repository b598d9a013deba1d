# Test path: TPAD forced above VDD

## 1. Problem

In TEST mode R runs from RTOP, which follows TPAD, to WELL. WELL keeps its normal
bias, 0.42 to 0.68 V below VDD at 125 C (datasheet, Table 6.1), so a TPAD above VDD
raises R's own current by the offset over that drop, and the reading with it, against
the well-bias current with TEST low that the specification compares it with. At 0.1 V
above VDD the reading of a slow part at 1.08 V lies beyond the specification's 20%,
nearly all of it through R.

P1 and P2 also sit in one n-well tied to VDD, so the p+ drains on TPAD and RTOP are
forward biased into that well once TPAD rises above VDD, and the tester reads their
current too. With TPAD at or below VDD every junction of the cell is at zero or
reverse bias.

The drain error alone was simulated at 125 C with R of 10 MOhm to a fixed node
0.5 V below VDD, TPAD forced through 100 Ohm and VDD fed through 1 kOhm. The table
gives the TPAD current against the current through R at the same TPAD, so it
counts the drain junctions and not the rise of R's current.

| TPAD above VDD | slow | typical | fast |
|---|---|---|---|
| -0.2 V | -0.05% | -0.10% | -0.22% |
| 0 V | 0.00% | 0.00% | 0.00% |
| +0.1 V | 0.30% | 0.68% | 1.7% |
| +0.2 V | 4.7% | 11% | 27% |
| +0.3 V | 66% | 134% | 264% |

## 2. Fix

The well stays on VDD, since a well fed from RTOP would move the drain hazard to a
TPAD below VDD and put the well's substrate leakage into the reading. No change of
the cell removes the rise of R's current, so the tester must force TPAD to VDD
through 100 Ohm or less, and the datasheet gives TPAD in test mode as VDD (Table 2.1).
