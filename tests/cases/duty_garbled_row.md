<!-- extractor test: the 70:30 row has lost its PMOS shift -->
# Duty Table Case With a Garbled Row

### 4.2 Shifts with Aging

Made-up shifts for the tests, laid out as Table 2 of Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell.

Table 2. BTI Impact on Threshold Voltage for various input duty cycles

Pull down NMOS		Pull up PMOS					
Duty Cycle	$\Delta V_{th}(mV)$	Duty Cycle	$\Delta V_{th} (mV)$				
(percentage)		(percentage)					
50:50	31.00	50:50	61.00				
60:40	32.00	60:40	62.00				
70:30	33.00	70:30				
80:20	34.00	80:20	64.00				
90:10	35.00	90:10	65.00				
100:0	40.00	100:0	70.00				
