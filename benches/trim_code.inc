* ============================================================================
* trim_code.inc : committed divider trim codes
* ============================================================================
* Written by `make trim` from the trim bench at tt; code 4 is nominal.
.param trima = 5
.param trimb = 4
