Gate contact metal below the least area
=======================================

The kit's transistor generator puts a metal 1 pad of 0.29 x 0.23 um over each poly contact, 0.067 um2,
and leaves it to the user to wire. The first boost layout wired only the upper contact of each switch,
and both DRC decks flagged the 18 lower pads against the least metal 1 area of 0.083 um2.

Fix: the script extends each lower pad by 0.1 um away from the device, to 0.096 um2.
