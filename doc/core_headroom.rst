Margins at the corners
======================

Two project rows from the design review are not met yet. Every figure here is
from the schematic (no block is drawn yet), from the sign-off run named in the
README.

The core's saturation margin, V_DS less V_DSsat over a full-scale record at
full weight, is 29.7 mV at tt on the conducting quad devices, against the
review's 30 mV. At ss_hot both the Vy pair (−41 mV) and the quad (−27 mV) sit
below saturation, and at ff_hot the quad reaches −54 mV, although every
binding row still holds at those corners. The long-channel quad of the weight
linearity fix needs more V_GS than the plan assumed, which takes headroom from
the Vy pair at ss_cold (32.9 mV) and from the quad at the hot corners.

The bleed current falls to 97 uA at ss_hot against the review's 100 uA,
because VCMREF = VDD − I_cm·R_cm follows the resistor corner while the tail
current does not. The same scheme moves the output common mode
(``outcm_below_vdd_v`` of the ``cmfb`` bench) from 0.316 V below the supply at
tt to 0.345 V at ss_hot and 0.290 V at ff_cold, just outside the planned 0.30
to 0.34 V at those two corners; ss_cold gives 0.320 V and ff_hot 0.306 V.

Both rows stand in the pending list until the corners are closed.
