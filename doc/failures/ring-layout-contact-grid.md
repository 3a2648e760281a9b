# Contacts of the ring layout off their size

## Seen

Once the tap columns were added, the ring core failed both DRC decks with hundreds of contact errors: mcon and licon squares of 0.165 um (ct.1, licon.1), mcon spacing under 0.19 um (ct.2) and mcon shapes longer than 0.17 um (ct.1_b), all in the tap columns and contact rows.

## Cause

A contact row spreads its squares about the row's centre at a 0.36 um pitch, so most centres fall between the 5 nm grid points. Each edge of a square was snapped to the grid on its own, which rounds one edge down and the other up and leaves squares of 0.165 or 0.175 um.

## Fix

`Sheet.box` in `layout/devices.py` snaps the centre first and then adds the half sizes, which are all whole multiples of 5 nm. Every contact, via and pad keeps its exact size.
