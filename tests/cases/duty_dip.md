<!-- extractor test: shifts that fall from one row to the next -->
# Duty Table Case With a Dip

### 4.2 Shifts with Aging

Made-up shifts for the tests, laid out as Table 2 of Aging Degradation Impact on the Stability of 6T-SRAM Bit-cell.

Table 2. BTI Impact on Threshold Voltage for various input duty cycles

Pull down NMOS		Pull up PMOS					
Duty Cycle	$\Delta V_{th}(mV)$	Duty Cycle	$\Delta V_{th} (mV)$				
(percentage)		(percentage)					
50:50	30.00	50:50	70.00				
60:40	40.00	60:40	60.00				
70:30	35.00	70:30	65.00				
80:20	45.00	80:20	75.00				
90:10	50.00	90:10	80.00				
100:0	60.00	100:0	90.00				
