"""Sampled loop model"""
