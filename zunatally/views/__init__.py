"""Library views written from the layout and the characterisation: LEF
(lef.py), Liberty (liberty.py), Verilog (verilog.py), datasheets
(datasheet.py); `python -m zunatally.views` regenerates them (make views)."""
