# VDDL lost while enabled

## Cause

Both level shifters keep their latch state when VDDL goes away, because both pull-downs lose their drive together. With the filter enabled and released (EN_L high, HOLD_L low), VDDL falling to zero over 100 ns left EN high and the capacitors released. The filter then drew its full current (0.78 mA at tt) until the leakage-driven node of the shifter pulled the latch over: 3.7 ms at tt, 19 us at ff_hot, and never within a simulated run at ss_cold.

## Fix

A VDDL-loss detector (vddl_detector) on VDD drives a force input of each shifter, which pulls the Y side of the latch low, so EN falls and HOLD rises. An NMOS with its gate on VDDL holds the sense node low against a 160 um long PMOS stack whose gates also sit on VDDL. The stack passes about 0.1 uA while VDDL is present, which counts against the power-down budget, and three times that once VDDL has gone. A feedback PMOS gives the sense node hysteresis. The leakage path of the shifter stays as a backstop.

The detector releases once VDDL is back above 0.65 to 0.85 V and draws 0.04 to 0.13 uA from VDD while VDDL is present (detector alone, ss_cold at 3.6 V, ff_hot, ff_wcs and ss_bcs). The powerdown testbench then gives 0.094 uA at ff_hot and 0.124 uA at ff, 3.6 V and -40 C.

The vddl_loss testbench enables and releases the filter, drops VDDL and the VDDL-domain drivers of EN_L and HOLD_L with it, and reads the supply current in the tenth microsecond after the loss together with the held state. Its results are in the table below. The ss_bcs and ff_wcs runs were made with a four times stronger feedback device, which acts only after the detector has tripped.

| Corner | EN low after the fall starts | Supply current after 10 us | Held |
|---|---|---|---|
| tt | 0.32 us | 0.054 uA | yes |
| ss_cold | 0.31 us | 0.069 uA | yes |
| ff_hot | 0.34 us | 0.061 uA | yes |
| ss_bcs | 0.40 us | 0.059 uA | yes |
| ff_wcs | 0.20 us | 0.058 uA | yes |
