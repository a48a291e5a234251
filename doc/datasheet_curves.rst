.. Written by scripts/datasheet.py from CI run of commit 7057710. Edits are lost on the next run.

.. figure:: datasheet_load_step.png
   :width: 640px

   Load step from 100 uA to 20 mA and back at tt and ss_cold. From CI run of commit 7057710, on the extracted core (the ring amplifier from its layout's extraction, the other blocks from their schematics). The dashed lines are the 2 % band.

.. figure:: datasheet_startup.png
   :width: 640px

   Start-up at 1 mA and tt, VOUT and the NB diode current of the bias after EN. From CI run of commit 7057710, on the extracted core (the ring amplifier from its layout's extraction, the other blocks from their schematics). The dotted line marks READY.

.. figure:: datasheet_line.png
   :width: 640px

   Settled VOUT at the end of each supply hold at 10 mA, tt, ss_cold, ss_hot, ff_cold, ff_hot. From CI run of commit 7057710, on the extracted core (the ring amplifier from its layout's extraction, the other blocks from their schematics).

.. figure:: datasheet_loop_gain.png
   :width: 640px

   Loop gain with the code tied, tt, 100 uA; tt, 20 mA; ss_hot, 100 uA; ss_hot, 20 mA; ff_cold, 100 uA; ff_cold, 20 mA; ff_hot, 100 uA; ff_hot, 20 mA. From CI run of commit 7057710, on the extracted core (the ring amplifier from its layout's extraction, the other blocks from their schematics).
