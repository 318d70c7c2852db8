Design failures
===============

Each note gives what failed, its cause, the fix, and the run that showed it. Runs named "development deck" were made with ``signoff sim`` on a scratch configuration during block design and are not part of the repository.

Trim unit length beyond the model bins
--------------------------------------

A trim unit of pfet_01v8 at L = 24 um stopped ngspice with "could not find a valid modelname", because the kit's pfet_01v8 bins end at L = 20.2 um. Each unit is now two devices in series (0.42/20 over 0.42/10). Shown by the DAC development deck at tt on 2026-12-20.

Trim unit matching at the fast corner
-------------------------------------

A single 0.42/20 unit gave sigma(I)/I of 1.75% to 2.10% at ff_cold, against the 2% that the residual budget allows, because its effective overdrive was only about 0.24 V. The stacked unit raises the overdrive and gives 1.0% to 1.4% at every corner. Shown by the DAC development deck with three mismatch samples at ff_cold on 2026-12-20.

Trim DAC idle current at fast and hot
-------------------------------------

With its reference off, the DAC drew 137 nA at ff, 85 C, 1.62 V, because the L = 0.15 um inverters that drive the steering switches leak. The inverters were lengthened to L = 0.5 um, which brings the idle current to 0.19 nA. Shown by the DAC development deck at that crossing on 2026-12-20.

Transmission gate width
-----------------------

Gates of 10 um devices with bodies on the rails measured 42 kohm near 0.95 V at ss, -40 C, 1.62 V, where the plan's device-level estimate was 28 kohm, and 75/150 um gates still gave 3.8 kohm. The normal-mode and follower gates are now 150 um (nfet_01v8_lvt) with 350 um (pfet_01v8), which gives 1.73 kohm there. The price is 0.57 pF to 0.78 pF at INNI, inside the follower loop. Shown by ``signoff sim signoff/estrab.toml switch --corner ss_cold`` on 2026-12-20.
