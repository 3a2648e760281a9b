# Deck parameters that replace the kit's own

## Seen

A converter sized by `.param XW=0.42` and `.param XL=1` in an exploratory deck gave an edge spread and a duty cycle that changed when sizes that had nothing to do with those parameters changed.

## Cause

The kit's model cards use `xw` and `xl` (378 and 11 lines of `models_fet.spice` and its sections) for the drawn-to-effective width and length, and `dl` elsewhere. ngspice parameters are case-insensitive and global, so a deck's `XW` and `XL` replaced them in every device of the deck.

## Fix

Deck and sizing parameters take a prefix that no model card uses. The committed decks and circuits use no such parameter names.

## Run

Exploratory converter deck at tt, `grep -i` of the kit's `continuous` model files for the parameter names.
