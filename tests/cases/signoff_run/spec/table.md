| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Hold SNM at 1.14 V, every corner, 0 and 70 C, minimum over mismatch (transistors) | at least 120 | 234.8 | mV | fs temp=0 vdd=1.62 vret=1.14 sample 2 | 234.8 | 301.2 | met |
| Read SNM at 1.62 V, worst corner, minimum over mismatch (transistors) | at least 110 | 303.4 | mV | ss temp=0 vdd=1.62 vret=1.14 sample 1 | 303.4 | 320.9 | met |
| After trim, sense fire over the slowest cell's bitline development (extracted column) | at least 1.2, at most 2 | 1.329 |  | ss sample 1 | 1.329 | 1.5 | met |
| Model read access against the extracted column | at most 15 | 8.329 | % | ss sample 2 | 2.1 | 8.329 | met |
| Supply current at typical, 1.8 V, 25 C, alternating read and write at 20 MHz (transistors) | at most 70 | 75.64 | uA | tt sample 1 | 75.47 | 75.64 | missed |
