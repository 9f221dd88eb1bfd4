# DACA loops without their estimated input load

Figures here are from simulations of the schematic, in the runs named beside them.

The DACA's regulating amplifier was sized with the schematic's estimated wire loads, 10 fF on each input and 20 fF on each gate line. The drawn cell has 4.3 fF on its inputs, and once the estimates left the schematic the input node, which is the loop's dominant pole, was lighter. The crossing moved towards the gate-line pole, and DACA2 fell to 46.0 degrees at code 7 at slow_cold (stb, build/check/stb_ss), one degree above the specification's 45.

The fix puts 20 fF of cap_cmim on each DACA input in the core, beside the follower output that drives it. With it the DACA loops read 57.5 to 60.1 degrees at slow_cold (stb, build/check/var/c20), and 10 fF gave 53.9 to 54.5 degrees (build/check/var/c10). The added lag at f0 of code 7 is small against the followers', because the DACA's crossing stays near 25 MHz.
