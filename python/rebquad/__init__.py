"""Measurements and design equations of the rebquad quadrature DDS."""
