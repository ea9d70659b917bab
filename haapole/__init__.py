"""Trim search, measurements and error model of the haapole filter macro."""
