"""Trim search and measurement code for enna-column."""
