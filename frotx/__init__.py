"""frotx-uwb: measurement and bench code for the IR-UWB transmitter."""
