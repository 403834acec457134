"""LEMCAS measurement and model helpers."""
