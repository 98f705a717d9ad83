# Core layout: contacts off the 5 nm grid

Once the wide tail fingers were split, their width (10.165 um) put the centre of each contact column halfway between two 5 nm grid points. Each contact was snapped on its own, so neighbours rounded in opposite directions, and both decks reported contacts of 0.175 um and spacings of 0.165 um (ct.1_b, ct.2, mcon.2, licon.2, li.5, some 600 markers).

The script now snaps the first position of every contact row and column and steps from it by a pitch that is itself on the grid, and snaps each cut's centre before adding its half width. Both decks are clean again.
