* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs
