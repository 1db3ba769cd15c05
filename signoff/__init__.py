"""Sign-off gates of the llsc library: test layouts (place), Magic DRC, KLayout DRC, Magic extraction,
netgen LVS with a port-order check, and the XOR against the kit's cells. Each is run as
`python -m signoff.<gate> ...` from the repository root and prints one PASS/FAIL line."""
