# Magic drew new cells over the views of the previous run

After the 0.15 um switch was redrawn with its gate contact moved, LVS reported xsw0 at W = 0.185 um against 0.15 um.
The script loads each device cell by name before the generator draws into it, so Magic read the cell left in build/layout by the previous run and the generator painted the new switch over the old one.
The script now deletes its own cap_array views in build/layout before it draws anything.
