"""Measurements on Ennlux bench output."""
