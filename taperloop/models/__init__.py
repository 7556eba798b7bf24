"""Model forms of the reference paper (file 000), refitted from our own extracted cells."""
