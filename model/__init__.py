"""Phase-domain model of the loop: linear margin, time domain, noise and the figures of one corner."""
