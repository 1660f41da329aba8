# Periphery cells at end of life

These figures come from the make run of 2026-12-21 at commit 68af308.

A ratio is the end-of-life delay of one table entry over its fresh delay, so 1.100 is a delay 10% longer at end of life. The end-of-life library ages all transistors with the table method and the nominal profile, which puts each of them at 50:50. Its threshold shifts are those of the duty-cycle table of "Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell" (Section 4.2, Table 2) at the aged point 1e8 s, 33.75 mV on each NMOS and 68.57 mV on each PMOS. Each cell's table gives the ratio at the first slew and load, at the middle of both axes and at the last slew and load, and the largest and smallest ratio over the grid with where they sit.

Ratios far from 1 at slow input slews and light loads come from the moved switching threshold.

## sg13g2_buf_8

| arc | edge | fast, light (0.01 ns, 0.5 fF) | middle (0.2775 ns, 88.47 fF) | slow, heavy (2.5 ns, 2400 fF) | largest | smallest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| A to X | cell_rise | 1.108 | 1.111 | 1.134 | 1.160 at 0.01 ns, 2400 fF | 1.082 at 2.5 ns, 0.5 fF |
| A to X | cell_fall | 1.140 | 1.159 | 1.178 | 1.413 at 2.5 ns, 0.5 fF | 1.084 at 0.063 ns, 2400 fF |

## sg13g2_inv_4

| arc | edge | fast, light (0.01 ns, 0.5 fF) | middle (0.1581 ns, 89.63 fF) | slow, heavy (2.5 ns, 1200 fF) | largest | smallest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| A to Y | cell_rise | 1.119 | 1.122 | 1.122 | 2.576 at 2.5 ns, 0.5 fF | 1.112 at 0.01377 ns, 0.5 fF |
| A to Y | cell_fall | 1.061 | 1.058 | 1.063 | 1.125 at 0.1105 ns, 0.5 fF | 0.708 at 2.5 ns, 0.5 fF |

## sg13g2_nand2_1

| arc | edge | fast, light (0.01 ns, 0.5 fF) | middle (0.1581 ns, 23.91 fF) | slow, heavy (2.5 ns, 300 fF) | largest | smallest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| A to Y | cell_rise | 1.137 | 1.124 | 1.122 | 2.096 at 2.5 ns, 0.5 fF | 1.118 at 0.0251 ns, 0.5 fF |
| A to Y | cell_fall | 1.087 | 1.074 | 1.068 | 1.104 at 0.1581 ns, 0.5 fF | 0.899 at 2.5 ns, 0.5 fF |
| B to Y | cell_rise | 1.142 | 1.125 | 1.122 | 1.721 at 2.5 ns, 0.5 fF | 1.118 at 0.04405 ns, 1.452 fF |
| B to Y | cell_fall | 1.080 | 1.082 | 1.078 | 1.167 at 0.3969 ns, 0.5 fF | 0.992 at 2.5 ns, 0.5 fF |

## sg13g2_nand3_1

| arc | edge | fast, light (0.01 ns, 0.5 fF) | middle (0.2775 ns, 23.91 fF) | slow, heavy (2.5 ns, 300 fF) | largest | smallest |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| A to Y | cell_rise | 1.138 | 1.132 | 1.123 | 2.096 at 2.5 ns, 0.5 fF | 1.115 at 0.04405 ns, 1.452 fF |
| A to Y | cell_fall | 1.094 | 1.076 | 1.078 | 1.095 at 0.01 ns, 300 fF | 0.919 at 2.5 ns, 0.5 fF |
| B to Y | cell_rise | 1.141 | 1.128 | 1.122 | 1.759 at 2.5 ns, 0.5 fF | 1.117 at 0.04405 ns, 0.5 fF |
| B to Y | cell_fall | 1.088 | 1.085 | 1.084 | 1.143 at 0.3969 ns, 0.5 fF | 0.987 at 2.5 ns, 0.5 fF |
| C to Y | cell_rise | 1.146 | 1.125 | 1.122 | 1.616 at 2.5 ns, 0.5 fF | 1.115 at 0.063 ns, 1.452 fF |
| C to Y | cell_fall | 1.086 | 1.093 | 1.092 | 1.188 at 0.9961 ns, 0.5 fF | 1.060 at 2.5 ns, 0.5 fF |

## Stacked NMOS

The upper NMOS of a stack sees only about 0.17 V gate-source stress while a lower input is low (sg13g2_nand2_1 at tt with A high and B low puts the node between its NMOS at 1.03 V, test ratios-stack-node-1), so under random inputs it is under full stress only while all inputs below it are high. The locked profile still gives it the 50:50 row. The second ratio of each point below comes from a run with the stacked NMOS at zero shift and all other devices at their table shifts.

### sg13g2_nand2_1

Under random inputs xn0 is under full stress 25% of the time.

| arc | locked (0.01 ns, 0.5 fF) | stacked fresh (0.01 ns, 0.5 fF) | locked (0.1581 ns, 23.91 fF) | stacked fresh (0.1581 ns, 23.91 fF) | locked (2.5 ns, 300 fF) | stacked fresh (2.5 ns, 300 fF) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A to Y cell_fall | 1.087 | 1.031 | 1.074 | 1.017 | 1.068 | 1.011 |
| B to Y cell_fall | 1.080 | 1.047 | 1.082 | 1.051 | 1.078 | 1.054 |

### sg13g2_nand3_1

Under random inputs xn1 is under full stress 25% of the time and xn0 is under full stress 12.5% of the time.

| arc | locked (0.01 ns, 0.5 fF) | stacked fresh (0.01 ns, 0.5 fF) | locked (0.2775 ns, 23.91 fF) | stacked fresh (0.2775 ns, 23.91 fF) | locked (2.5 ns, 300 fF) | stacked fresh (2.5 ns, 300 fF) |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| A to Y cell_fall | 1.094 | 1.017 | 1.076 | 1.008 | 1.078 | 1.008 |
| B to Y cell_fall | 1.088 | 1.018 | 1.085 | 1.011 | 1.084 | 1.009 |
| C to Y cell_fall | 1.086 | 1.035 | 1.093 | 1.052 | 1.092 | 1.047 |
