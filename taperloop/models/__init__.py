"""Model forms of "Computer-aided Design of Cross-voltage-domain Energy-optimized Tapered Buffers"
(inverters sec. 2, level shifters sec. 3), refitted from our own extracted cells."""
