"""Ithaca ECL cell library for IHP SG13G2, build and check drivers."""
