* IF common mode of the macro at each corner

* The mean of IFP and IFN over the last five LO periods of a conversion transient of the macro,
* LO at 2.9 GHz, no RF, trim at mid code with HALF, nominal draw: 1.742 V at typ, 1.544 V at
* slow and 1.971 V at fast. The corners are told apart by their rails.
.param if_cm = {vdd < 2.4 ? 1.544 : (vdd < 2.6 ? 1.742 : 1.971)}
