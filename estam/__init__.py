"""ESTAM: measurement code for the modulator's benches (decoding, margins, power)."""
