<!-- extractor test: the duty-cycle table without its caption -->
# Duty Table Case Without a Caption

### 4.2 Shifts with Aging

Made-up shifts for the tests, laid out as Table 2 of Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell.

Pull down NMOS		Pull up PMOS					
Duty Cycle	$\Delta V_{th}(mV)$	Duty Cycle	$\Delta V_{th} (mV)$				
(percentage)		(percentage)					
50:50	31.00	50:50	61.00				
60:40	32.00	60:40	62.00				
70:30	33.00	70:30	63.00				
80:20	34.00	80:20	64.00				
90:10	35.00	90:10	65.00				
100:0	40.00	100:0	70.00				
