"""The production test procedure: INL and DNL from the decoder's test-mode readings.

procedure.py holds the equations; cli.py reads a readings file and prints the figures
(`python3 -m prodtest FILE`)."""
