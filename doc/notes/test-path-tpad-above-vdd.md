# Test path: TPAD forced above VDD

## 1. Problem

P1 and P2 sit in one n-well tied to VDD. In TEST mode RTOP follows TPAD, so when the
tester forces TPAD above VDD the p+ drains on TPAD and RTOP are forward biased into
that well, and the tester reads their current as well-bias current. With TPAD at or
below VDD every junction of the cell is at zero or reverse bias.

The error of the reading was simulated at 125 C with R of 10 MOhm to a fixed node
0.5 V below VDD, TPAD forced through 100 Ohm and VDD fed through 1 kOhm. The table
gives the error of the TPAD current against the current through R.

| TPAD above VDD | slow | typical | fast |
|---|---|---|---|
| -0.2 V | -0.05% | -0.10% | -0.22% |
| 0 V | 0.00% | 0.00% | 0.00% |
| +0.1 V | 0.30% | 0.68% | 1.7% |
| +0.2 V | 4.7% | 11% | 27% |
| +0.3 V | 66% | 134% | 264% |

## 2. Fix

The well stays on VDD, since a well fed from RTOP would move the same hazard to a
TPAD below VDD and put the well's substrate leakage into the reading. The tester
must instead force TPAD at or below VDD, and never more than 0.1 V above it at
125 C. The datasheet must carry that condition with the tester's limit.
