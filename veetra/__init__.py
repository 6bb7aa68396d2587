"""Veetra LNA tools: transformer sizing, measurement code and the noise and gain model."""
