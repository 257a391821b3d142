# Switch flavour in the layout script

When the slow-mode switches were made lvt PMOS in the schematic (see the note on the slow-mode switches at the outputs' common mode), the layout script still drew every PMOS switch group as standard-Vt and every NMOS switch group as lvt. Each group's flavour was written into the script as a constant. Netgen then found the two netlists' device models different, and LVS of `bakdet_core` failed.

The script now reads the flavour of each transistor group from the core's schematic, as it already read widths, lengths and finger counts. A group that mixes flavours stops the script with its device names, since one island has one threshold implant. We would rather take every sizing from the schematic than keep a copy of it in the layout script.
