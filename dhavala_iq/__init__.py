"""Measurement code and behavioural model of the dhavala-iq channel filter."""
