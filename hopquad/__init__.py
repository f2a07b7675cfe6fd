"""hopquad bench and measurement code."""
