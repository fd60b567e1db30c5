"""Measurement code of Abbisa: figures read from the records of its transient benches.

Each bench writes a record with ngspice's wrdata (time, vclk, iod, iin) and calls one
of these modules on it:

    python3 -m measure.thd   --record F --fs 20000 --settle 10 --samples 64 --cycles 5 --amp 40e-9
    python3 -m measure.func  --record F --fs 20000 --settle 2 --levels 40,-40,20,-20,5,-5,0,30 \
                             --repeat 2 --fullscale 80e-9
    python3 -m measure.droop --record F --fs 20000 --span 25e-6 --fit 20e-6 --tol 0.04e-9 \
                             --window 0.2e-6 --fullscale 80e-9

A relative record path is taken in $SIGNOFF_DIR when that is set, else in the current
folder. A figure is printed as `name = value`; every failure prints a line starting
`error:` on stderr, prints no figure and exits with status 1.

record.py reads the record and finds the clock phases and held samples that all three
share; thd.py, func.py and droop.py each make one bench's figures.
"""
from measure.record import MeasureError

__all__ = ["MeasureError"]
