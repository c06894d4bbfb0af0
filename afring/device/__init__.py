"""Device extraction"""
