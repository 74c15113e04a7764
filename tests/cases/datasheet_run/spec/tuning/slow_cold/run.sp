* run at ss, 1.08 V, 0 C, res wcs, cap wcs, hbt wcs
