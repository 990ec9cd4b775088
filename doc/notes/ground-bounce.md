# Ground bounce through a VSS package inductance

With VSS also reached through 1 nH and 0.2 ohm, the chip ground bounced with the return current of both halves, mostly at 1.8 GHz. Measured against the bench ground, VDD33 moved by 0.24 V peak to peak, VCAS by 0.25 V and VDRV by 0.28 V. The bench now takes VSS as the chip's ground plane, which the balun load also returns to, and only VDD18 and VDD33 come through the package. VDRV then moves by 46 mV peak to peak and VCAS by 28 mV at tt, at the carrier frequency.
