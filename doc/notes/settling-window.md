# Settling judged after the top plates let go

## Failure

After the delay nodes of the clock generator were loaded, the settling figure jumped from 0.49 us to 0.95 us at tt and at both slow corners, close to the whole width of p2.

## Cause

The window ended 5 ns before p2d fell. With the longer delays p2d now lags p2 by 4.6 ns at tt and more at the slow corners, so the window's end fell where p2 had already opened the top-plate switches, and their charge moved y1 away from the value that it had settled to.

## Fix

The settling bench also writes p2, and the window ends 5 ns before p2 falls. The figures went back to 0.49 us at tt and 0.67 us at slow_cold.
