# Set-up on a system Python, and TEMP on the make command line

## System Python

`make setup` installed numpy and matplotlib with `python3 -m pip install`. On Debian 13 the system Python refuses that ("error: externally-managed-environment", run here with /usr/bin/python3 3.13 and an empty HOME), so the README's first command stopped on a fresh machine. `make setup` now installs python3 and python3-venv from the system packages and `make deps` makes a virtual environment under build/venv with the packages of requirements.txt. The Makefile puts build/venv/bin first on the recipes' PATH, so the project's scripts and signoff's post steps (`python3 -m measure...`) run in it whatever Python the machine has. A fresh clone set up this way with PATH holding only the system's folders and an empty HOME (`env -i HOME=... PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin PDK_ROOT=/opt/pdk make setup`) installed numpy 2.5.5 and matplotlib 3.11.2 into Python 3.13.5 in 11 s.

## TEMP

`make model CORNER=tt VDD=1.2 TEMP=27` stopped at once with "Error opening temporary file 27/ivrlg...": make exports a variable given on its command line to every recipe, and iverilog takes TEMP from the environment as its folder for temporary files. The Makefile now unexports TEMP, so the temperature reaches the benches only as an argument, and check-corner stops with a message when TEMP or VDD is not a number (a TEMP that a shell sets to a folder, for example). `make test` runs make model with CORNER, VDD and TEMP given, as the README gives it.
