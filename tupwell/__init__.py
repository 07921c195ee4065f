"""Tupwell: 915 MHz RF-to-DC harvesting front end on SKY130 (measurement, tables, model)."""
